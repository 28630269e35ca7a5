# hand gains of filter_agree_hand.spice with the modes s1 and s12 swapped at tt

[filter]
f_p_hz = 7957.747
f_low_hz = 160.0
f_high_hz = 80000.0

[prediction.tt.open]
lf_gain_db = 6.019283
hf_gain_db = 0.125813

[prediction.tt.s1]
lf_gain_db = 6.025862
hf_gain_db = 12.009169

[prediction.tt.s12]
lf_gain_db = 6.020600
hf_gain_db = 6.020600

[prediction.ss_hot.open]
lf_gain_db = 6.019283
hf_gain_db = 0.125813

[prediction.ss_hot.s1]
lf_gain_db = 6.020600
hf_gain_db = 6.020600

[prediction.ss_hot.s12]
lf_gain_db = 6.025862
hf_gain_db = 12.009169

[prediction.ff_cold.open]
lf_gain_db = 6.019283
hf_gain_db = 0.125813

[prediction.ff_cold.s1]
lf_gain_db = 6.020600
hf_gain_db = 6.020600

[prediction.ff_cold.s12]
lf_gain_db = 6.025862
hf_gain_db = 12.009169
