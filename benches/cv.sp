mudqvco tuning capacitor C-V

* one tuning slice as placed in the core, well on vdd
vwell well 0 {vdd}
vgate gate 0 dc 0 ac 1
vtune tune 0 dc 0
xcap tune gate tune well sg13_lv_pmos w=17.6u l=0.5u ng=8

.control

* sweep tune at the gate's lowest, bias and highest level
foreach gate_level -0.4 0.2 0.7
  let level = 0
  while level < 1.33
    alter vgate dc = $gate_level
    alter vtune dc = level
    ac lin 1 8e9 8e9
    let capacitance = imag(-i(vgate)) / (2 * pi * 8e9)
    echo "cv $gate_level $&level $&capacitance"
    let level = level + 0.05
  end
end
rusage totalcputime
.endc

.end
