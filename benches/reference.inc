* reference current into a pin from a wide-swing cascoded pmos mirror, as a chip's
* own reference would give it, so the pin saturates below vdd rather than being
* driven past it through a junction
.subckt bench_reference vdd out current=1u
iinput input 0 {current}
icascode cascode 0 {current}
xinput innerin input vdd vdd sg13_hv_pmos w=40u l=2u ng=4
xincascode input cascode innerin vdd sg13_hv_pmos w=40u l=2u ng=4
xoutput innerout input vdd vdd sg13_hv_pmos w=40u l=2u ng=4
xoutcascode out cascode innerout vdd sg13_hv_pmos w=40u l=2u ng=4
xcascodebias cascode cascode vdd vdd sg13_hv_pmos w=2.5u l=4u ng=1
.ends bench_reference
