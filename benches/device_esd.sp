DOORS gated ESD diodes of doors_esd, one by one and as strings
* Every diode is taken from doors_esd itself, on the plain card with its drawn well
* resistance, so the figures follow a resize of the cell. The n-well junctions to the
* substrate sit in the top and are left out.

* DIODES ONE BY ONE AT 28 GHZ
* Each diode with its gate resistor is the only element between two adjacent ports of the
* cell, so with the anode port driven and every other port at 0 V, the current into the
* well port is that diode's admittance.
xa1 a1 w1 0 0 doors_esd     ; d1, pad to fmid
xa2 0 a2 0 w2 doors_esd     ; d2, fmid to vss
xa3 0 0 w3 a3 doors_esd     ; d3, vss to rmid
xa4 w4 0 a4 0 doors_esd     ; d4, rmid to pad
va1 a1 0 dc 0 ac 1
va2 a2 0 dc 0 ac 1
va3 a3 0 dc 0 ac 1
va4 a4 0 dc 0 ac 1
vw1 w1 0 dc 0
vw2 w2 0 dc 0
vw3 w3 0 dc 0
vw4 w4 0 dc 0

* DIODES ONE BY ONE, FORWARD CURRENT
* The other three ports sit on the well, so the other diodes are shorted or reverse biased.
* Every forced current follows the swept source vamp, 1 A per volt. An operating point
* taken cold at 0.67 A fails gmin and source stepping and falls back on a transient one,
* so the current is swept up from zero in 10 mA steps (0.33 A and 0.67 A are points 33
* and 67).
vamp amp 0 dc 0
xf1 f1 0 0 0 doors_esd
xf2 0 f2 0 0 doors_esd
xf3 0 0 0 f3 doors_esd
xf4 0 0 f4 0 doors_esd
gf1 0 f1 amp 0 1
gf2 0 f2 amp 0 1
gf3 0 f3 amp 0 1
gf4 0 f4 amp 0 1

* STRING AT THE PAD, 28 GHZ
xsv pad_ac fmid_ac rmid_ac 0 doors_esd
vpv pad_ac 0 dc 0 ac 1

* STRING AT THE PAD, CLAMP
xsp pad_pos fmid_pos rmid_pos 0 doors_esd
xsn pad_neg fmid_neg rmid_neg 0 doors_esd
gsp 0 pad_pos amp 0 1
gsn pad_neg 0 amp 0 1

* DC REFERENCE
* At zero current the forced nodes and inner wells float on junctions that pass attoamps
* at -40 C, and the sweep's first point fails without a path to ground. 1 Gohm takes
* 10 nA at the highest voltage, 15 ppb of 0.67 A.
rf1 f1 0 1g
rf2 f2 0 1g
rf3 f3 0 1g
rf4 f4 0 1g
rpp pad_pos 0 1g
rfp fmid_pos 0 1g
rrp rmid_pos 0 1g
rpn pad_neg 0 1g
rfn fmid_neg 0 1g
rrn rmid_neg 0 1g

.control
* ADMITTANCE AT 28 GHZ, 0 V
ac lin 1 28e9 28e9
foreach index 1 2 3 4
  let y = i(vw$index)
  let cff = imag(y)/(2*pi*28e9)*1e15
  let gms = real(y)*1e3
  echo "d{$index}_c28_ff = $&cff"
  echo "d{$index}_g28_ms = $&gms"
end
let y = -i(vpv)
let cff = imag(y)/(2*pi*28e9)*1e15
let gms = real(y)*1e3
echo "string_c28_ff = $&cff"
echo "string_g28_ms = $&gms"

* FORWARD VOLTAGE PER TEMPERATURE
* signoff sets the corner's temperature with .temp, and a deck can't ask it for others, so
* the deck sets each one itself with option temp, which every following analysis takes up.
foreach celsius -40 27 85
  option temp=$celsius
  set tag = "85c"
  if $celsius < 0
    set tag = "m40c"
  end
  if $celsius = 27
    set tag = "27c"
  end
  dc vamp 0 0.67 0.01
  foreach milliamp 330 670
    let point = $milliamp/10
    foreach index 1 2 3 4
      let volt = v(f$index)[point]
      echo "d{$index}_{$milliamp}ma_{$tag}_v = $&volt"
    end
    let volt = v(pad_pos)[point]
    echo "string_pos_{$milliamp}ma_{$tag}_v = $&volt"
    let volt = -v(pad_neg)[point]
    echo "string_neg_{$milliamp}ma_{$tag}_v = $&volt"
  end
end
.endc
.end
