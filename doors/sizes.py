# Sizes that the layout script draws and the model bench's ladder netlist writes (um)
RESISTOR_WIDTH = 0.5                    # every rhigh
GATE_RESISTORS = (3.6, 12.3)            # rhigh length, series and shunts
FIRST_SHUNT = (3, 8.2)                  # the SP4T's first shunt: 10 um fingers, its rhigh length
