# Sizes that the layout script draws and the model bench's ladder netlist writes (um)
RESISTOR_WIDTH = 0.5                    # every rhigh
GATE_RESISTORS = (3.6, 12.3)            # rhigh length, series and shunts
