bias generator start-up after pd release and after a supply ramp
.include $ROOT/circuit/ota1.spice
.include $ROOT/circuit/tgate.spice

.options method=gear reltol=1e-4 rshunt=1e12
.csparam supply_level={vdd}
.param ramp=0
.param ramp_time={ramp > 0.5 ? 10u : 1n}
.param pd_level={ramp > 0.5 ? 0 : vdd}

* SUPPLY AND POWER-DOWN
* Run one holds the supply and releases pd at 200 ns. Run two ramps the
* supply over 10 us with pd low.
vsupply vdda 0 pwl(0 {vdd - vdd*ramp} {ramp_time} {vdd})
vpd pd_source 0 pwl(0 {pd_level} 200n {pd_level} 200.2n 0)
rpd pd_source pd 50

* PDB AS IN THE CONVERTER
* The top level's own inverter, driving the bias block and the three amplifiers.
XMpdn pdb pd 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb pd vdda vdda sg13_lv_pmos w=1u l=0.13u

vbias_supply vdda bias_supply 0
xdut pd pdb ib1 ib2 ib3 vcmi bias_supply 0 bias

* AMPLIFIERS AS LOADS
* Each bias output feeds its amplifier's mirror gates, about 3 pF on ib1, with the amplifier's own
* power-down pull-up on that node. The summing nodes sit at vcmi and the outputs are reset together,
* as in the sampling phase, which is static here.
vcm_source vcm_src 0 0.6
rcm vcm_src vcm 20
xamp1 vcmi vcmi out1p out1n cm1 cm1 vcm load1 0 vdda vdda 0 pd pdb vdda 0 ota1
xamp2 vcmi vcmi out2p out2n cm2 cm2 vcm load2 0 vdda vdda 0 pd pdb vdda 0 ota2
xamp3 vcmi vcmi out3p out3n cm3 cm3 vcm load3 0 vdda vdda 0 pd pdb vdda 0 ota3
xreset1 out1p out1n vdda 0 vdda 0 tgate wn=2u wp=4u l=0.3u
xreset2 out2p out2n vdda 0 vdda 0 tgate wn=1u wp=2u l=0.3u
xreset3 out3p out3n vdda 0 vdda 0 tgate wn=1u wp=2u l=0.3u
vsense1 load1 ib1 0
vsense2 load2 ib2 0
vsense3 load3 ib3 0
xwcmi vcmi 0 cparasitic c=30f

.control
save i(vsense1) i(vsense2) v(vcmi) v(ib1) i(vbias_supply)

* RUN ONE, RELEASE FROM PD
tran 0.5n 2.5u
meas tran final_release avg i(vsense1) from=2.3u to=2.5u
let outside = abs(i(vsense1) - final_release) - 0.02*final_release
meas tran exit_release when outside=0 cross=last
let settle_release = exit_release - 200n
let settle_release_ns = 1e9*settle_release*(settle_release gt 0) + 0
meas tran vcmi_v avg v(vcmi) from=2.3u to=2.5u
meas tran ib1_node_v avg v(ib1) from=2.3u to=2.5u
meas tran supply_current avg i(vbias_supply) from=2.3u to=2.5u
let ib_ua = 1e6*final_release
let power_uw = 1e6*supply_current*supply_level
meas tran pd_current avg i(vbias_supply) from=100n to=200n
let pd_current_na = 1e9*pd_current
let started_release = final_release gt 2e-6

* RUN TWO, SUPPLY RAMP
alterparam ramp=1
reset
tran 2n 12.5u
meas tran final_ramp avg i(vsense1) from=12.3u to=12.5u
let outside = abs(i(vsense1) - final_ramp) - 0.02*final_ramp
meas tran exit_ramp when outside=0 cross=last
let settle_ramp = exit_ramp - 10u
let settle_ramp_ns = 1e9*settle_ramp*(settle_ramp gt 0) + 0
let started_ramp = final_ramp gt 2e-6

* A generator that never starts prints no settling figure.
let settle_release_ns = tran1.settle_release_ns
let started = tran1.started_release*started_ramp
let settle_ns = settle_release_ns + (settle_ramp_ns - settle_release_ns)*(settle_ramp_ns gt settle_release_ns)
if started > 0.5
  print settle_ns settle_release_ns settle_ramp_ns
end
let ib_ua = tran1.ib_ua
let vcmi_v = tran1.vcmi_v
let ib1_node_v = tran1.ib1_node_v
let power_uw = tran1.power_uw
let pd_current_na = tran1.pd_current_na
print ib_ua vcmi_v ib1_node_v power_uw pd_current_na
.endc

.end
