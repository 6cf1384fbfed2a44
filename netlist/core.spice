* core: rgc_input, mirror and trim_array

.subckt core vdd vss in vref out sum vcn1 vcn2 floor clamp range_h range_b cal_h cal_b
+ trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 g tcopy dout steer

xinput vdd vss in vref g ota ota tcopy floor clamp rgc_input

xmirror vdd vss g range_h range_b vcn1 vcn2 cal_h cal_b tcopy dout steer out sum vdiv mirror

xtrim vdd vss dout steer vdiv trim_h4 trim_h3 trim_h2 trim_h1 trim_h0
+ trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 cal_h cal_b trim_array

.ends core
