# Bench logs of a small sign-off run (gain and noise at tt and ss_rc_low, -40 and 27 C), as a dict of
# bench, point folder and log text. datasheet.test writes each into a run.log of its own when it starts.
gain {
    ss_rc_low_temp_-40 {
No. of Data Rows : 281
gain_ac             =  8.007269e+00
f3db                =  2.812544e+05
gain = 8.00727
f3db_khz = 330.1
idd_ua = 3.2
cout_pf = 1.05
cin_pf = 0.87
cload_spec_pf = 1
vin_reset = 0.92
vout_reset = 2.0
Note: Simulation executed from .control section 
    }
    ss_rc_low_temp_27 {
No. of Data Rows : 281
gain_ac             =  8.007269e+00
f3db                =  2.812544e+05
gain = 8.00727
f3db_khz = 260
idd_ua = 3.2
cout_pf = 1.2
cin_pf = 0.87
cload_spec_pf = 1
vin_reset = 0.83
vout_reset = 1.8
Note: Simulation executed from .control section 
    }
    tt_temp_-40 {
No. of Data Rows : 281
gain_ac             =  8.007269e+00
f3db                =  2.812544e+05
gain = 8.00727
f3db_khz = 300.5
idd_ua = 3.2
cout_pf = 1.1
cin_pf = 0.87
cload_spec_pf = 1
vin_reset = 0.88
vout_reset = 1.9
Note: Simulation executed from .control section 
    }
    tt_temp_27 {
No. of Data Rows : 281
gain_ac             =  8.007269e+00
f3db                =  2.812544e+05
gain = 8.00727
f3db_khz = 281.254
idd_ua = 3.2
cout_pf = 1.17304
cin_pf = 0.87
cload_spec_pf = 1
vin_reset = 0.798724
vout_reset = 1.72505
Note: Simulation executed from .control section 
    }
}
noise {
    ss_rc_low_temp_-40 {
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vn_out_uv = 189.513
vn_cds_uv = 31.8816
gain_1k = 8.00727
tcds_us = 4
    }
    ss_rc_low_temp_27 {
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vn_out_uv = 189.513
vn_cds_uv = 31.8816
gain_1k = 8.00727
tcds_us = 4
    }
    tt_temp_-40 {
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vn_out_uv = 189.513
vn_cds_uv = 31.8816
gain_1k = 8.00727
tcds_us = 4
    }
    tt_temp_27 {
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vn_out_uv = 189.513
vn_cds_uv = 31.8816
gain_1k = 8.00727
tcds_us = 4
    }
}
