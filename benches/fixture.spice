* macro under test
xagc vdd 0 vin vout vcm vref ibias trim_d3 trim_d2 trim_d1 trim_d0 trim_ld rst_n pwrdn gain_hold nosval_agc

* reference and bias current
vvref vref_source 0 {vref}
rvref vref_source vref 100
ibias 0 ibias 1u
ribias ibias 0 100meg

* trim pins: code 1000 from reset, no load strobe
vrst rst_source 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
rrst rst_source rst_n 100
rtrim_d3 trim_d3 0 100
rtrim_d2 trim_d2 0 100
rtrim_d1 trim_d1 0 100
rtrim_d0 trim_d0 0 100
rtrim_ld trim_ld 0 100

* mode pins, driven by the deck
rpwrdn pwrdn_s pwrdn 100
rgain_hold gain_hold_s gain_hold 100

* loads: ADC input on VOUT, front end on VCM
cvout vout 0 5p
cvcm vcm 0 {cvcm}
