* Trim code table
* The code is chosen per process at 27 C and 1.8 V by the trim bench, then held
* over supply and temperature. process_index: 0 typical, 1 slow, 2 fast.
.param trim_code_tt = 3
.param trim_code_ss = 6
.param trim_code_ff = 1
.param trim_code = {process_index == 1 ? trim_code_ss : (process_index == 2 ? trim_code_ff : trim_code_tt)}

* bit levels for the static trim pins
.param trim_bit0 = {floor(trim_code/1) - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim0_level = {trim_bit0*vdd}
.param trim1_level = {trim_bit1*vdd}
.param trim2_level = {trim_bit2*vdd}
