* Trim code table
* The code is chosen per process corner at 27 C and 1.8 V by the trim bench,
* then held over supply and temperature. A process corner is the MOS corner
* together with the passive corner, because the DAC's unit current goes as 1/R.
* process_index: 0 tt, 1 ss with passives high, 2 ff with passives low,
* 3 ff with passives high, 4 ss with passives low.
* ss with passives high takes code 4, 0.45 dB under its best code 6. Its
* search is flat above code 4, and each code there costs about 0.2 dB of S21
* at 85 C (10.34 dB at code 4, 10.13 dB at code 5).
.param trim_code_0 = 3
.param trim_code_1 = 4
.param trim_code_2 = 1
.param trim_code_3 = 3
.param trim_code_4 = 2
.param trim_code = {process_index == 1 ? trim_code_1 : (process_index == 2 ? trim_code_2 : (process_index == 3 ? trim_code_3 : (process_index == 4 ? trim_code_4 : trim_code_0)))}

* bit levels for the static trim pins
.param trim_bit0 = {floor(trim_code/1) - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim0_level = {trim_bit0*vdd}
.param trim1_level = {trim_bit1*vdd}
.param trim2_level = {trim_bit2*vdd}
