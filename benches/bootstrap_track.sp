bootstrapped input switches, tracking time constant and device stress

* The plates float while the switches are off, so every node gets a
* teraohm shunt for the operating point.
.options method=gear reltol=1e-4 rshunt=1e12
.csparam supply_level={vdd}
.param amplitude=0.2805

* SUPPLIES, CLOCK AND PD
vsupply vdda 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclock clock_source clk 50
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 400n 0 400.2n {vdd})
rpd pd_source pd 50
vcommon vcmi 0 0.3

xphase clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb lat1 lat2 clk_dig vdda 0 phase_gen

* INPUT, PLUS ONE DBFS AT 9.0625 MHZ
vinp source_p 0 sin(0.6 {amplitude} 9.0625meg)
vinn source_n 0 sin(0.6 {-amplitude} 9.0625meg)
rinp source_p inp 50
rinn source_n inn 50

* MDAC1 SAMPLING, SIDE P
xmdac_p inp plate_f_p vg_mdac_p phi1 phi1b vdda 0 bootstrap_switch wmain=4u cboot_w=16u
xcf_p plate_f_p vcmi cap_cmim w=10u l=10u
xmain1_p plate1_p vg_mdac_p inp 0 sg13_lv_nmos w=2u l=0.13u
xcd1_p plate1_p vcmi cap_cmim w=7u l=7u
xmain2_p plate2_p vg_mdac_p inp 0 sg13_lv_nmos w=2u l=0.13u
xcd2_p plate2_p vcmi cap_cmim w=7u l=7u
xmain3_p plate3_p vg_mdac_p inp 0 sg13_lv_nmos w=2u l=0.13u
xcd3_p plate3_p vcmi cap_cmim w=7u l=7u
xmain4_p plate4_p vg_mdac_p inp 0 sg13_lv_nmos w=2u l=0.13u
xcd4_p plate4_p vcmi cap_cmim w=7u l=7u
xmain5_p plate5_p vg_mdac_p inp 0 sg13_lv_nmos w=2u l=0.13u
xcd5_p plate5_p vcmi cap_cmim w=7u l=7u
xmain6_p plate6_p vg_mdac_p inp 0 sg13_lv_nmos w=2u l=0.13u
xcd6_p plate6_p vcmi cap_cmim w=7u l=7u

* SUB-ADC1 HOLD, SIDE P
xhold_p inp hold_p vg_hold_p phi1e phi1eb vdda 0 bootstrap_switch wmain=4.5u cboot_w=12u
xch_p hold_p 0 cap_cmim w=10u l=10u
ccomparators_p hold_p 0 18f

* MDAC1 SAMPLING, SIDE N
xmdac_n inn plate_f_n vg_mdac_n phi1 phi1b vdda 0 bootstrap_switch wmain=4u cboot_w=16u
xcf_n plate_f_n vcmi cap_cmim w=10u l=10u
xmain1_n plate1_n vg_mdac_n inn 0 sg13_lv_nmos w=2u l=0.13u
xcd1_n plate1_n vcmi cap_cmim w=7u l=7u
xmain2_n plate2_n vg_mdac_n inn 0 sg13_lv_nmos w=2u l=0.13u
xcd2_n plate2_n vcmi cap_cmim w=7u l=7u
xmain3_n plate3_n vg_mdac_n inn 0 sg13_lv_nmos w=2u l=0.13u
xcd3_n plate3_n vcmi cap_cmim w=7u l=7u
xmain4_n plate4_n vg_mdac_n inn 0 sg13_lv_nmos w=2u l=0.13u
xcd4_n plate4_n vcmi cap_cmim w=7u l=7u
xmain5_n plate5_n vg_mdac_n inn 0 sg13_lv_nmos w=2u l=0.13u
xcd5_n plate5_n vcmi cap_cmim w=7u l=7u
xmain6_n plate6_n vg_mdac_n inn 0 sg13_lv_nmos w=2u l=0.13u
xcd6_n plate6_n vcmi cap_cmim w=7u l=7u

* SUB-ADC1 HOLD, SIDE N
xhold_n inn hold_n vg_hold_n phi1e phi1eb vdda 0 bootstrap_switch wmain=4.5u cboot_w=12u
xch_n hold_n 0 cap_cmim w=10u l=10u
ccomparators_n hold_n 0 18f

.control
save hold_n hold_p inn inp phi1 phi1b phi1e phi1eb plate1_n plate1_p plate2_n plate2_p plate3_n plate3_p plate4_n plate4_p plate5_n plate5_p plate6_n plate6_p plate_f_n plate_f_p vdda vg_hold_n vg_hold_p vg_mdac_n vg_mdac_p xhold_n.bottom xhold_n.delay_starve xhold_n.gate_cascode xhold_n.pgate xhold_n.phi_delay xhold_n.phi_hold xhold_n.release xhold_n.release_starve xhold_n.top xhold_p.bottom xhold_p.delay_starve xhold_p.gate_cascode xhold_p.pgate xhold_p.phi_delay xhold_p.phi_hold xhold_p.release xhold_p.release_starve xhold_p.top xmdac_n.bottom xmdac_n.delay_starve xmdac_n.gate_cascode xmdac_n.pgate xmdac_n.phi_delay xmdac_n.phi_hold xmdac_n.release xmdac_n.release_starve xmdac_n.top xmdac_p.bottom xmdac_p.delay_starve xmdac_p.gate_cascode xmdac_p.pgate xmdac_p.phi_delay xmdac_p.phi_hold xmdac_p.release xmdac_p.release_starve xmdac_p.top
tran 20p 500n

* TRACKING LAG AT THE INPUT ZERO CROSSINGS
let lag_mdac = (v(inp) - v(plate_f_p))/deriv(v(plate_f_p))
let lag_half = (v(inp) - v(plate1_p))/deriv(v(plate1_p))
let lag_hold = (v(inp) - v(hold_p))/deriv(v(hold_p))
meas tran mdac0 find lag_mdac at=110.34n
meas tran mdac1 find lag_mdac at=165.52n
meas tran mdac2 find lag_mdac at=220.69n
meas tran half0 find lag_half at=110.34n
meas tran half1 find lag_half at=165.52n
meas tran half2 find lag_half at=220.69n
meas tran hold0 find lag_hold at=110.34n
meas tran hold1 find lag_hold at=165.52n
meas tran hold2 find lag_hold at=220.69n
let ron_c_mdac_ns = 1e9*(mdac0 + mdac1 + mdac2)/3
let ron_c_half_ns = 1e9*(half0 + half1 + half2)/3
let ron_c_hold_ns = 1e9*(hold0 + hold1 + hold2)/3
let match_pct = 100*abs(ron_c_hold_ns - ron_c_mdac_ns)/ron_c_mdac_ns
print ron_c_mdac_ns ron_c_half_ns ron_c_hold_ns match_pct

* WORST GATE VOLTAGES, TRACKING AND POWER-DOWN
let vgs_max = vecmax(abs(v(vg_mdac_p) - v(inp)))
let vgd_max = vecmax(abs(v(vg_mdac_p) - v(plate1_p)))
let stress = vecmax(abs(v(vg_mdac_p) - v(inp)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(plate2_p)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(inp)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(plate3_p)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(inp)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(plate4_p)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(inp)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(plate5_p)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(inp)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(plate6_p)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(inp)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(plate_f_p)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xmdac_p.release) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xmdac_p.release) - v(xmdac_p.bottom)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(xmdac_p.top)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vdda) - v(xmdac_p.gate_cascode)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vdda) - v(vg_mdac_p)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1b) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1b) - v(xmdac_p.gate_cascode)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xmdac_p.pgate) - v(xmdac_p.top)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xmdac_p.pgate) - v(vg_mdac_p)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(inp)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_p) - v(xmdac_p.bottom)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xmdac_p.phi_hold) - v(xmdac_p.bottom)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xmdac_p.phi_hold) - v(xmdac_p.pgate)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xmdac_p.phi_hold) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xmdac_p.phi_hold) - v(xmdac_p.pgate)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1) - v(xmdac_p.release)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1) - v(xmdac_p.release_starve)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1) - v(xmdac_p.release)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vdda) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vdda) - v(xmdac_p.release_starve)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(0 - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(0 - v(xmdac_p.delay_starve)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1) - v(xmdac_p.delay_starve)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1) - v(xmdac_p.phi_delay)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1) - v(xmdac_p.phi_delay)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xmdac_p.phi_delay) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xmdac_p.phi_delay) - v(xmdac_p.phi_hold)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xmdac_p.phi_delay) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xmdac_p.phi_delay) - v(xmdac_p.phi_hold)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_hold_p) - v(inp)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_hold_p) - v(hold_p)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xhold_p.release) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xhold_p.release) - v(xhold_p.bottom)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_hold_p) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_hold_p) - v(xhold_p.top)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vdda) - v(xhold_p.gate_cascode)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vdda) - v(vg_hold_p)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1eb) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1eb) - v(xhold_p.gate_cascode)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xhold_p.pgate) - v(xhold_p.top)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xhold_p.pgate) - v(vg_hold_p)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_hold_p) - v(inp)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_hold_p) - v(xhold_p.bottom)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xhold_p.phi_hold) - v(xhold_p.bottom)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xhold_p.phi_hold) - v(xhold_p.pgate)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xhold_p.phi_hold) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xhold_p.phi_hold) - v(xhold_p.pgate)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1e) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1e) - v(xhold_p.release)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1e) - v(xhold_p.release_starve)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1e) - v(xhold_p.release)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vdda) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vdda) - v(xhold_p.release_starve)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(0 - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(0 - v(xhold_p.delay_starve)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1e) - v(xhold_p.delay_starve)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1e) - v(xhold_p.phi_delay)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1e) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1e) - v(xhold_p.phi_delay)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xhold_p.phi_delay) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xhold_p.phi_delay) - v(xhold_p.phi_hold)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xhold_p.phi_delay) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xhold_p.phi_delay) - v(xhold_p.phi_hold)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(inn)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(plate1_n)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(inn)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(plate2_n)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(inn)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(plate3_n)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(inn)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(plate4_n)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(inn)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(plate5_n)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(inn)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(plate6_n)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(inn)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(plate_f_n)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xmdac_n.release) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xmdac_n.release) - v(xmdac_n.bottom)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(xmdac_n.top)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vdda) - v(xmdac_n.gate_cascode)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vdda) - v(vg_mdac_n)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1b) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1b) - v(xmdac_n.gate_cascode)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xmdac_n.pgate) - v(xmdac_n.top)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xmdac_n.pgate) - v(vg_mdac_n)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(inn)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_mdac_n) - v(xmdac_n.bottom)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xmdac_n.phi_hold) - v(xmdac_n.bottom)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xmdac_n.phi_hold) - v(xmdac_n.pgate)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xmdac_n.phi_hold) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xmdac_n.phi_hold) - v(xmdac_n.pgate)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1) - v(xmdac_n.release)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1) - v(xmdac_n.release_starve)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1) - v(xmdac_n.release)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vdda) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vdda) - v(xmdac_n.release_starve)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(0 - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(0 - v(xmdac_n.delay_starve)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1) - v(xmdac_n.delay_starve)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1) - v(xmdac_n.phi_delay)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1) - v(xmdac_n.phi_delay)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xmdac_n.phi_delay) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xmdac_n.phi_delay) - v(xmdac_n.phi_hold)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xmdac_n.phi_delay) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xmdac_n.phi_delay) - v(xmdac_n.phi_hold)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_hold_n) - v(inn)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_hold_n) - v(hold_n)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xhold_n.release) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xhold_n.release) - v(xhold_n.bottom)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_hold_n) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_hold_n) - v(xhold_n.top)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vdda) - v(xhold_n.gate_cascode)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vdda) - v(vg_hold_n)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1eb) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1eb) - v(xhold_n.gate_cascode)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xhold_n.pgate) - v(xhold_n.top)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xhold_n.pgate) - v(vg_hold_n)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vg_hold_n) - v(inn)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vg_hold_n) - v(xhold_n.bottom)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xhold_n.phi_hold) - v(xhold_n.bottom)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xhold_n.phi_hold) - v(xhold_n.pgate)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xhold_n.phi_hold) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xhold_n.phi_hold) - v(xhold_n.pgate)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1e) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1e) - v(xhold_n.release)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1e) - v(xhold_n.release_starve)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1e) - v(xhold_n.release)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(vdda) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(vdda) - v(xhold_n.release_starve)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(0 - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(0 - v(xhold_n.delay_starve)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1e) - v(xhold_n.delay_starve)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1e) - v(xhold_n.phi_delay)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(phi1e) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(phi1e) - v(xhold_n.phi_delay)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xhold_n.phi_delay) - v(vdda)))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xhold_n.phi_delay) - v(xhold_n.phi_hold)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
let stress = vecmax(abs(v(xhold_n.phi_delay) - 0))
let vgs_max = vgs_max + (stress - vgs_max)*(stress gt vgs_max)
let stress = vecmax(abs(v(xhold_n.phi_delay) - v(xhold_n.phi_hold)))
let vgd_max = vgd_max + (stress - vgd_max)*(stress gt vgd_max)
print vgs_max vgd_max

* GATE LEFT IN POWER-DOWN
meas tran vg_pd max v(vg_mdac_p) from=450n to=500n
let vg_pd_mv = vg_pd*1e3
print vg_pd_mv
.endc

.end
