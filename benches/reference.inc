* reference current into a pin from a wide-swing cascoded pmos mirror, as a chip's
* own reference would give it, so the pin saturates below vdd rather than being
* driven past it through a junction. mm_ok=0 keeps the bench's own mismatch out of
* the channel's gain error, which is measured against the bench's current.
.subckt bench_reference vdd out current=1u
iinput input 0 {current}
icascode cascode 0 {current}

* shunts that keep both gate lines defined when a bench sets the current to zero; they
* take 0.2 nA of 1 uA
rinputshunt vdd input 10g
rcascodeshunt vdd cascode 10g

xinput innerin input vdd vdd sg13_hv_pmos w=40u l=2u ng=4 mm_ok=0
xincascode input cascode innerin vdd sg13_hv_pmos w=40u l=2u ng=4 mm_ok=0
xoutput innerout input vdd vdd sg13_hv_pmos w=40u l=2u ng=4 mm_ok=0
xoutcascode out cascode innerout vdd sg13_hv_pmos w=40u l=2u ng=4 mm_ok=0
* a 32nd of the cascodes' w/l, so the cascode gates sit low enough to leave the mirror's
* bottom devices saturated with about 0.15 V across them
xcascodebias cascode cascode vdd vdd sg13_hv_pmos w=2.5u l=4u ng=1 mm_ok=0
.ends bench_reference
