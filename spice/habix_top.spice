* ==============================================================================
* habix_top.spice : Habix 3-bit flash quantizer macro
* ==============================================================================
* The leaf blocks (habix_slice, habix_ladder, habix_clkgen, habix_bias,
* habix_encoder) are included by the testbench, so each is defined once.

.subckt habix_top vdd vss vin refp refn clk rst_n
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2

* ------------------------------------------------------------------------------
* Reference ladder
* ------------------------------------------------------------------------------
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss habix_ladder

* ------------------------------------------------------------------------------
* Preamplifier bias
* ------------------------------------------------------------------------------
xbias vdd vss bias habix_bias

* ------------------------------------------------------------------------------
* Clock driver
* ------------------------------------------------------------------------------
xclk vdd vss clk ck ckb habix_clkgen

* ------------------------------------------------------------------------------
* Slices, tap 1 nearest the clock driver
* ------------------------------------------------------------------------------
xslice1 vdd vss vin_1 tap1_s bias_1 ck_1 ckb_1 therm0_s habix_slice
xslice2 vdd vss vin_2 tap2_s bias_2 ck_2 ckb_2 therm1_s habix_slice
xslice3 vdd vss vin_3 tap3_s bias_3 ck_3 ckb_3 therm2_s habix_slice
xslice4 vdd vss vin_4 tap4_s bias_4 ck_4 ckb_4 therm3_s habix_slice
xslice5 vdd vss vin_5 tap5_s bias_5 ck_5 ckb_5 therm4_s habix_slice
xslice6 vdd vss vin_6 tap6_s bias_6 ck_6 ckb_6 therm5_s habix_slice
xslice7 vdd vss vin_7 tap7_s bias_7 ck_7 ckb_7 therm6_s habix_slice

* ------------------------------------------------------------------------------
* Encoder
* ------------------------------------------------------------------------------
xenc vdd vss ck_enc rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ code0 code1 code2 habix_encoder

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* Slice pitch of 25 um on metal 2 and 3: about 0.1 fF and 0.5 ohm per um.
* VIN runs along the slices from the pin at slice 1
rvin1   vin    vin_1  10
rvin2   vin_1  vin_2  13
rvin3   vin_2  vin_3  13
rvin4   vin_3  vin_4  13
rvin5   vin_4  vin_5  13
rvin6   vin_5  vin_6  13
rvin7   vin_6  vin_7  13
cvin0   vin    vss    5f
cvin1   vin_1  vss    2.5f
cvin2   vin_2  vss    2.5f
cvin3   vin_3  vss    2.5f
cvin4   vin_4  vss    2.5f
cvin5   vin_5  vss    2.5f
cvin6   vin_6  vss    2.5f
cvin7   vin_7  vss    2.5f

* CK and CKB run beside VIN, 4 um wide
rck1    ck     ck_1   3
rck2    ck_1   ck_2   3
rck3    ck_2   ck_3   3
rck4    ck_3   ck_4   3
rck5    ck_4   ck_5   3
rck6    ck_5   ck_6   3
rck7    ck_6   ck_7   3
rck8    ck     ck_enc 8
cck1    ck_1   vss    4f
cck2    ck_2   vss    4f
cck3    ck_3   vss    4f
cck4    ck_4   vss    4f
cck5    ck_5   vss    4f
cck6    ck_6   vss    4f
cck7    ck_7   vss    4f
ccke    ck_enc vss    8f
rckb1   ckb    ckb_1  3
rckb2   ckb_1  ckb_2  3
rckb3   ckb_2  ckb_3  3
rckb4   ckb_3  ckb_4  3
rckb5   ckb_4  ckb_5  3
rckb6   ckb_5  ckb_6  3
rckb7   ckb_6  ckb_7  3
cckb1   ckb_1  vss    4f
cckb2   ckb_2  vss    4f
cckb3   ckb_3  vss    4f
cckb4   ckb_4  vss    4f
cckb5   ckb_5  vss    4f
cckb6   ckb_6  vss    4f
cckb7   ckb_7  vss    4f

* BIAS runs beside the taps, 1 um wide on metal 2
rbias1  bias   bias_1 10
rbias2  bias_1 bias_2 10
rbias3  bias_2 bias_3 10
rbias4  bias_3 bias_4 10
rbias5  bias_4 bias_5 10
rbias6  bias_5 bias_6 10
rbias7  bias_6 bias_7 10
cbias1  bias_1 vss    2.5f
cbias2  bias_2 vss    2.5f
cbias3  bias_3 vss    2.5f
cbias4  bias_4 vss    2.5f
cbias5  bias_5 vss    2.5f
cbias6  bias_6 vss    2.5f
cbias7  bias_7 vss    2.5f

* taps from the ladder to each slice, 40 um
rtap1   tap1   tap1_s 20
rtap2   tap2   tap2_s 20
rtap3   tap3   tap3_s 20
rtap4   tap4   tap4_s 20
rtap5   tap5   tap5_s 20
rtap6   tap6   tap6_s 20
rtap7   tap7   tap7_s 20
ctap1   tap1_s vss    4f
ctap2   tap2_s vss    4f
ctap3   tap3_s vss    4f
ctap4   tap4_s vss    4f
ctap5   tap5_s vss    4f
ctap6   tap6_s vss    4f
ctap7   tap7_s vss    4f

* THERM from each slice to the encoder, 60 um on average
rth0    therm0_s therm0 30
rth1    therm1_s therm1 30
rth2    therm2_s therm2 30
rth3    therm3_s therm3 30
rth4    therm4_s therm4 30
rth5    therm5_s therm5 30
rth6    therm6_s therm6 30
cth0    therm0 vss    6f
cth1    therm1 vss    6f
cth2    therm2 vss    6f
cth3    therm3 vss    6f
cth4    therm4 vss    6f
cth5    therm5 vss    6f
cth6    therm6 vss    6f

.ends habix_top
