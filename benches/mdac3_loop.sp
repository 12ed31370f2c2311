mdac3_loop: MDAC3 amplifier loops in the amplification-phase network, Tian probes
.include $ROOT/circuit/flash.spice
.include $ROOT/circuit/mdac3.spice
.include $ROOT/circuit/bias.spice
.options method=gear reltol=1e-4

.include $ROOT/benches/sources.inc

* STATIC PHASES
* MDAC3 amplifies in phi2 while the flash sits in reset.
Vhi hi 0 {vdd}
Vlo lo 0 0

* BIAS
* MDAC3 draws ib3, as in the converter, and ib1 and ib2 sink from vdda.
Xbias lo hi vdda vdda ibias1 vcmi vdda 0 bias
Xwcmi vcmi 0 cparasitic c=30f

* INPUT, DECISIONS AND LADDER
Vin in_src 0 0.6
Rinp in_src vinp 50
Rinn in_src vinn 50
Xladder vrefp vrefn lo t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda 0 ladder

* DEVICE UNDER TEST
* d1 to d3 high and d4 to d6 low put every DAC half at a reference.
Xdut vinp vinn oap oan fbp fbn cms cmg vrefp vrefn vcmi vcm hi hi hi lo lo lo lo lo lo hi hi hi
+ lo hi lo hi hi lo ibias1 lo hi vdda 0 vdda 0 mdac3

* NEXT STAGE
Xflash oap oan t2 t4 t6 t8 t10 t12 t14 lo lo f1 f2 f3 f4 f5 f6 f7 vdda 0 vdda 0 flash
Xwop oap 0 cparasitic c=10f
Xwon oan 0 cparasitic c=10f

* DIFFERENTIAL PROBE AT THE FEEDBACK RETURN
Vtp fbp oap dc 0 ac 0
Vtn fbn oan dc 0 ac 0
Itp 0 oap dc 0 ac 0
Itn 0 oan dc 0 ac 0

* COMMON-MODE PROBE AT THE CMFB LINK
* The sense capacitors pass no DC, so the sense node gets its charge-balance level through 10 Mohm.
Vtc cmg cms dc 0 ac 0
Itc 0 cms dc 0 ac 0
Ecm cmdc 0 vol='(v(oap)+v(oan))/2-v(vcm)'
Rcmdc cmdc cms 10meg

* FLOATING PLATES
* The summing nodes float in the amplification phase: 1 Gohm to vcmi gives them an operating point.
Rdcp xdut.sump vcmi 1g
Rdcn xdut.sumn vcmi 1g

.control
save v(oap) v(oan) v(fbp) v(fbn) i(vtp) i(vtn) v(cms) v(cmg) i(vtc)

* DIFFERENTIAL LOOP
alter vtp acmag=1
alter vtn acmag=-1
ac dec 50 10k 10g
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=-1
ac dec 50 10k 10g
alter itp acmag=0
alter itn acmag=0

* COMMON-MODE LOOP
alter vtc acmag=1
ac dec 50 10k 10g
alter vtc acmag=0
alter itc acmag=1
ac dec 50 10k 10g

* RETURN RATIOS
let tv = -(ac1.v(oap)-ac1.v(oan))/(ac1.v(fbp)-ac1.v(fbn))
let ind = -(ac2.i(vtp)-ac2.i(vtn))
let ti = (2-ind)/ind
let tdiff = (tv*ti-1)/(tv+ti+2)
let tvc = -ac3.v(cms)/ac3.v(cmg)
let inc = -ac4.i(vtc)
let tic = (1-inc)/inc
let tcm = (tvc*tic-1)/(tvc+tic+2)
let magd = db(tdiff)
let magc = db(tcm)
let phd = 180/pi*cph(tdiff)
let phc = 180/pi*cph(tcm)

* PHASE MARGINS
* A weak positive loop through Cf and the tail gives right-half-plane open-loop poles, so the phase
* is read modulo 360 degrees at crossover.
let fcd = -1
let fcc = -1
meas ac fcd when magd=0 fall=1
meas ac fcc when magc=0 fall=1
if fcd > 0
  meas ac phased find phd at=fcd
  let pm_diff_deg = 180 + phased - 360*ceil(phased/360)
  let fc_diff_mhz = fcd/1e6
  echo "pm_diff_deg = $&pm_diff_deg"
  echo "fc_diff_mhz = $&fc_diff_mhz"
end
if fcc > 0
  meas ac phasec find phc at=fcc
  let pm_cm_deg = 180 + phasec - 360*ceil(phasec/360)
  let fc_cm_mhz = fcc/1e6
  echo "pm_cm_deg = $&pm_cm_deg"
  echo "fc_cm_mhz = $&fc_cm_mhz"
end
meas ac gain_diff_db find magd at=100k
.endc
.end
