DOORS SP4T core: ESD pad capacitance at 28 GHz

* CORE
* Line, inductor and trim nodes are AC grounds and arm 1 is selected. The string wells
* float behind 1 Gohm, because their junctions to the substrate are counted in the top.
vhigh high 0 dc {vdd}
vesdc esdc 0 dc 0 ac 0
vesd1 esd1 0 dc 0 ac 0
vesd2 esd2 0 dc 0 ac 0
vesd3 esd3 0 dc 0 ac 0
vesd4 esd4 0 dc 0 ac 0
rfmidc fmidc 0 1g
rrmidc rmidc 0 1g
rfmid1 fmid1 0 1g
rrmid1 rmid1 0 1g
rfmid2 fmid2 0 1g
rrmid2 rmid2 0 1g
rfmid3 fmid3 0 1g
rrmid3 rmid3 0 1g
rfmid4 fmid4 0 1g
rrmid4 rmid4 0 1g
xcore 0 0 0 0 0 0 0 0 0 0 0 0 0 0 esdc esd1 esd2 esd3 esd4
+ fmidc rmidc fmid1 rmid1 fmid2 rmid2 fmid3 rmid3 fmid4 rmid4 0 0 0 0 0
+ high 0 0 0 0 high high high 0 0 0 doors_sp4t_core

.control
let omega = 2*pi*28e9
let worst = 0
foreach pad esdc esd1 esd2 esd3 esd4
  alter vesdc ac = 0
  alter vesd1 ac = 0
  alter vesd2 ac = 0
  alter vesd3 ac = 0
  alter vesd4 ac = 0
  alter v$pad ac = 1
  ac lin 1 28e9 28e9
  let cff = imag(-i(v$pad))/omega*1e15
  let gms = real(-i(v$pad))*1e3
  echo "{$pad}_c_ff = $&cff"
  echo "{$pad}_g_ms = $&gms"
  if cff > worst
    let worst = cff
  end
end
echo "pad_c_ff = $&worst"
.endc
.end
