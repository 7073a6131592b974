* SCHOTTKY
* BAT54 (30 V, 200 mA small-signal Schottky), figures from the maker's BAT54 SPICE model
* (NXP Semiconductors, now Nexperia). The 36 Mohm shunt is part of that model and sets the
* reverse current well below breakdown. Checked against the BAT54 series product data sheet
* (Schottky barrier diodes): VF at most 400 mV at 10 mA and IR at most 2 uA at 25 V, 25 C.
* tlevc=1 holds VJ and CJO at their 27 C values. With the default scaling ngspice drives this
* low VJ below zero near 85 C and the operating point fails.
.subckt schottky a k
dmain a k bat54
rshunt a k 36meg
.model bat54 d(is=2.117e-7 n=1.016 rs=2.637 bv=36 ibv=1.196e-6
+ cjo=11.14p vj=0.2013 m=0.3868 fc=0 tt=0 eg=0.69 xti=2 tnom=27 tlevc=1)
.ends schottky

* PAD AND BOND
.subckt bondpad board pin vss
rbond board pin 50m
cpad pin vss 1p
.ends bondpad

* BOARD
* Ground is node 0. Reads .params vdd vccd iload vset code_peak code_vout t_en, and vref and
* zcd_mode, set here.
.param vref=1.2 zcd_mode=0
.subckt board vin vccd vss lx vout vref ibias en range
+ trim_peak3 trim_peak2 trim_peak1 trim_peak0 trim_vout3 trim_vout2 trim_vout1 trim_vout0 zcd

* cell
vcell cell 0 {vdd}
rcell cell vin_b 0.1
ccell vin_b 0 10u
vvin_pin vin_b vin_s 0 ; vin pin current, without the inductor

* inductor, Q of 30 at 1 MHz
rdcr vin_b ind 1.5
lmain ind lx_b 47u
rpar ind lx_b 10.4k

* rectifier and output
xdiode lx_b vout_b schottky
resr vout_b vout_cap 20m
cout vout_cap 0 470n
iload vout_b 0 {iload}

* reference and bias
vref_src ref_src 0 {vref}
rref ref_src vref_b 10k
cref vref_b 0 100p
iibias 0 ibias_b 1u
ribias ibias_b 0 100meg

* logic supply and pin drivers
vvccd vccd_b 0 {vccd}
ven en_src 0 pulse(0 {vccd} {t_en} 5n 5n 1 2)
vrange range_src 0 {vset > 7.5 ? vccd : 0}
vtp3 tp3_src 0 {vccd*(floor(code_peak/8) - 2*floor(code_peak/16))}
vtp2 tp2_src 0 {vccd*(floor(code_peak/4) - 2*floor(code_peak/8))}
vtp1 tp1_src 0 {vccd*(floor(code_peak/2) - 2*floor(code_peak/4))}
vtp0 tp0_src 0 {vccd*(floor(code_peak) - 2*floor(code_peak/2))}
vtv3 tv3_src 0 {vccd*(floor(code_vout/8) - 2*floor(code_vout/16))}
vtv2 tv2_src 0 {vccd*(floor(code_vout/4) - 2*floor(code_vout/8))}
vtv1 tv1_src 0 {vccd*(floor(code_vout/2) - 2*floor(code_vout/4))}
vtv0 tv0_src 0 {vccd*(floor(code_vout) - 2*floor(code_vout/2))}
vzcd zcd_src 0 pulse(0 {vccd*zcd_mode} 0 5n 5n 1 2)
ren en_src en_b 1k
rrange range_src range_b 1k
rtp3 tp3_src tp3_b 1k
rtp2 tp2_src tp2_b 1k
rtp1 tp1_src tp1_b 1k
rtp0 tp0_src tp0_b 1k
rtv3 tv3_src tv3_b 1k
rtv2 tv2_src tv2_b 1k
rtv1 tv1_src tv1_b 1k
rtv0 tv0_src tv0_b 1k
rzcd zcd_src zcd_b 1k

* pins
rbond_vss 0 vss 50m
xpad_vin vin_s vin vss bondpad
xpad_vccd vccd_b vccd vss bondpad
xpad_lx lx_b lx vss bondpad
xpad_vout vout_b vout vss bondpad
xpad_vref vref_b vref vss bondpad
xpad_ibias ibias_b ibias vss bondpad
xpad_en en_b en vss bondpad
xpad_range range_b range vss bondpad
xpad_tp3 tp3_b trim_peak3 vss bondpad
xpad_tp2 tp2_b trim_peak2 vss bondpad
xpad_tp1 tp1_b trim_peak1 vss bondpad
xpad_tp0 tp0_b trim_peak0 vss bondpad
xpad_tv3 tv3_b trim_vout3 vss bondpad
xpad_tv2 tv2_b trim_vout2 vss bondpad
xpad_tv1 tv1_b trim_vout1 vss bondpad
xpad_tv0 tv0_b trim_vout0 vss bondpad
xpad_zcd zcd_b zcd vss bondpad
.ends board
