* wacrssi analog top cell

.include core.spice

.subckt wacrssi vdd vss vddd in vref ibias out iref_cal
+ trim4 trim3 trim2 trim1 trim0 range_sel cal strobe equalize cmp

xcore vdd vss in vref out sum vcn1 vcn2 floor clamp range_h range_b cal_h cal_b
+ trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 g tcopy dout steer core

xbias vdd vss ibias vcn1 vcn2 floor clamp cmp_bias logic_off bias

xcmp vdd vss vddd iref_cal sum cmp_bias cal_h cal_b equalize_h equalize_b
+ strobe_h strobe_b cmp comparator

* level shifters
xls_trim4 vdd vddd vss trim4 trim_h4 trim_b4 logic_off level_shifter
xls_trim3 vdd vddd vss trim3 trim_h3 trim_b3 logic_off level_shifter
xls_trim2 vdd vddd vss trim2 trim_h2 trim_b2 logic_off level_shifter
xls_trim1 vdd vddd vss trim1 trim_h1 trim_b1 logic_off level_shifter
xls_trim0 vdd vddd vss trim0 trim_h0 trim_b0 logic_off level_shifter
xls_range vdd vddd vss range_sel range_h range_b logic_off level_shifter
xls_cal vdd vddd vss cal cal_h cal_b logic_off level_shifter
xls_strobe vdd vddd vss strobe strobe_h strobe_b logic_off level_shifter
xls_equalize vdd vddd vss equalize equalize_h equalize_b logic_off level_shifter

* straps between the core's leaves, from magic's extraction of the drawn core less that of
* its three leaves at tt; the straps that reach in, out, sum and the bias lines add under 1 fF,
* and the 83 fF of the vdiv strap, an inner net of the core, is left out (3 % of that node)
xc_g g vss cparasitic c=24f
xc_tcopy tcopy vss cparasitic c=97f
xc_dout dout vss cparasitic c=34f
xc_steer steer vss cparasitic c=69f
xc_cal_core cal_h cal_b cparasitic c=67f
xc_cal_h_core cal_h vss cparasitic c=48f
xc_cal_b_core cal_b vss cparasitic c=58f

* estimated wire loads, the input and output pins' routing beyond the core
xc_in in vss cparasitic c=100f
xc_out out vss cparasitic c=100f

* estimated wire loads, control lines from the shifter row
xc_trim_h4 trim_h4 vss cparasitic c=20f
xc_trim_h3 trim_h3 vss cparasitic c=20f
xc_trim_h2 trim_h2 vss cparasitic c=20f
xc_trim_h1 trim_h1 vss cparasitic c=20f
xc_trim_h0 trim_h0 vss cparasitic c=20f
xc_trim_b4 trim_b4 vss cparasitic c=20f
xc_trim_b3 trim_b3 vss cparasitic c=20f
xc_trim_b2 trim_b2 vss cparasitic c=20f
xc_trim_b1 trim_b1 vss cparasitic c=20f
xc_trim_b0 trim_b0 vss cparasitic c=20f
xc_range_h range_h vss cparasitic c=20f
xc_range_b range_b vss cparasitic c=20f
xc_cal_h cal_h vss cparasitic c=30f
xc_cal_b cal_b vss cparasitic c=30f
xc_strobe_h strobe_h vss cparasitic c=10f
xc_strobe_b strobe_b vss cparasitic c=10f
xc_equalize_h equalize_h vss cparasitic c=10f
xc_equalize_b equalize_b vss cparasitic c=10f
xc_logic_off logic_off vss cparasitic c=20f

* estimated wire loads, bias and signal lines
xc_vcn1 vcn1 vss cparasitic c=20f
xc_vcn2 vcn2 vss cparasitic c=20f
xc_floor floor vss cparasitic c=10f
xc_clamp clamp vss cparasitic c=10f
xc_cmp_bias cmp_bias vss cparasitic c=10f
xc_sum sum vss cparasitic c=20f
xc_cmp cmp vss cparasitic c=20f

* estimated wire loads, logic-side inputs of the shifters
xc_trim4 trim4 vss cparasitic c=20f
xc_trim3 trim3 vss cparasitic c=20f
xc_trim2 trim2 vss cparasitic c=20f
xc_trim1 trim1 vss cparasitic c=20f
xc_trim0 trim0 vss cparasitic c=20f
xc_range_sel range_sel vss cparasitic c=20f
xc_cal cal vss cparasitic c=20f
xc_strobe strobe vss cparasitic c=20f
xc_equalize equalize vss cparasitic c=20f

.ends wacrssi
