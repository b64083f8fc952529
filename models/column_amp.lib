* Written by mulcas views from build/signoff/column_amp/spec/values.csv; do not edit
* Column amplifier behavioural model parameters, one section per corner and temperature

.lib tt_m40
* reset at IN = 0.8941 V, OUT = 1.9247 V, 2.8772 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=2.8772e-06 vin0=0.894093912 rd=477998.084 rs=42528.2378 nut=0.0436633286 cout=1.15483272e-12 sn=2.53713656e-25
.endl tt_m40

.lib tt_27
* reset at IN = 0.7987 V, OUT = 1.7250 V, 3.2027 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=3.20274e-06 vin0=0.798717065 rd=491751.73 rs=44013.1979 nut=0.0557275452 cout=1.1542522e-12 sn=3.06204751e-25
.endl tt_27

.lib tt_85
* reset at IN = 0.7163 V, OUT = 1.5512 V, 3.4429 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=3.44294e-06 vin0=0.716288153 rd=507930.678 rs=45854.3666 nut=0.0657163507 cout=1.15292278e-12 sn=3.44899796e-25
.endl tt_85

.lib ss_rc_high_m40
* reset at IN = 0.9117 V, OUT = 2.0146 V, 2.4003 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=2.40026e-06 vin0=0.911743073 rd=535536.537 rs=47566.1583 nut=0.0437924175 cout=1.28309653e-12 sn=2.21120096e-25
.endl ss_rc_high_m40

.lib ss_rc_high_27
* reset at IN = 0.8149 V, OUT = 1.8139 V, 2.6974 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=2.69735e-06 vin0=0.814930121 rd=550948.479 rs=49185.4127 nut=0.0559853712 cout=1.28249852e-12 sn=2.67407264e-25
.endl ss_rc_high_27

.lib ss_rc_high_85
* reset at IN = 0.7314 V, OUT = 1.6393 V, 2.9182 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=2.91818e-06 vin0=0.731422539 rd=569078.145 rs=51174.8671 nut=0.0661862068 cout=1.28116832e-12 sn=3.01802446e-25
.endl ss_rc_high_85

.lib ss_rc_low_m40
* reset at IN = 0.9226 V, OUT = 2.0275 V, 3.1715 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=3.17149e-06 vin0=0.922582654 rd=401233.283 rs=35550.3154 nut=0.0437855914 cout=1.03510352e-12 sn=2.97415111e-25
.endl ss_rc_low_m40

.lib ss_rc_low_27
* reset at IN = 0.8288 V, OUT = 1.8306 V, 3.5598 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=3.55982e-06 vin0=0.828798069 rd=412771.413 rs=36740.8354 nut=0.055976802 cout=1.03502973e-12 sn=3.59738998e-25
.endl ss_rc_low_27

.lib ss_rc_low_85
* reset at IN = 0.7479 V, OUT = 1.6593 V, 3.8482 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=3.84819e-06 vin0=0.747850656 rd=426344.163 rs=38205.9427 nut=0.066200162 cout=1.0342839e-12 sn=4.06062632e-25
.endl ss_rc_low_85

.lib ff_rc_high_m40
* reset at IN = 0.8666 V, OUT = 1.8225 V, 2.6726 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=2.67257e-06 vin0=0.866594476 rd=552850.449 rs=49393.6222 nut=0.0434923591 cout=1.28108716e-12 sn=2.2246456e-25
.endl ff_rc_high_m40

.lib ff_rc_high_27
* reset at IN = 0.7699 V, OUT = 1.6204 V, 2.9530 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=2.95304e-06 vin0=0.769922635 rd=568762.484 rs=51202.6258 nut=0.0553715572 cout=1.27983297e-12 sn=2.68008176e-25
.endl ff_rc_high_27

.lib ff_rc_high_85
* reset at IN = 0.6863 V, OUT = 1.4444 V, 3.1586 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=3.1586e-06 vin0=0.686279318 rd=587480.429 rs=53472.4705 nut=0.0650184218 cout=1.27770736e-12 sn=3.01287934e-25
.endl ff_rc_high_85

.lib ff_rc_low_m40
* reset at IN = 0.8775 V, OUT = 1.8354 V, 3.5359 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=3.53593e-06 vin0=0.877546925 rd=414203.357 rs=36914.9612 nut=0.043505755 cout=1.03421433e-12 sn=2.99529091e-25
.endl ff_rc_low_m40

.lib ff_rc_low_27
* reset at IN = 0.7838 V, OUT = 1.6371 V, 3.9025 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=3.90254e-06 vin0=0.783824734 rd=426115.88 rs=38242.4775 nut=0.0554043734 cout=1.03362006e-12 sn=3.60942072e-25
.endl ff_rc_low_27

.lib ff_rc_low_85
* reset at IN = 0.7028 V, OUT = 1.4643 V, 4.1707 uA from VDD = 3.3 V
.model column_amp_va column_amp i0=4.17074e-06 vin0=0.70275419 rd=440129.044 rs=39907.1416 nut=0.0651173581 cout=1.03226693e-12 sn=4.05835995e-25
.endl ff_rc_low_85
