phase generator timing on the converter's own phase lines, latch edges against residue release
.include $ROOT/circuit/pearl_adc.spice

.include $ROOT/benches/sources.inc

.csparam supply_level={vdd}

* INPUT
* 40 mV differential, which puts every residue at least 40 mV from a threshold (codes 0, 1, 1, and
* residue 3 at 60 mV), so no comparator dwells near metastability.
Vinp inp_src 0 0.62
Vinn inn_src 0 0.58
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* CLOCK AND POWER-DOWN
Vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
Rpd pd_src pd 50

* CONVERTER
* Every phase line carries the blocks and wire loads of the top level.
Xadc vinp vinn vrefp vrefn vcm clk pd clk_dig
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 f1 f2 f3 f4 f5 f6 f7
+ vdda 0 vddd 0 pearl_adc

* LOGIC INPUT PINS
* As in the whole-converter benches: 27 flip-flop clock pins on clk_dig, one or two gates a decision.
Xpin_clk clk_dig 0 cparasitic c=75f
Xpin_pd pd 0 cparasitic c=5f
Xpin_s1_1 s1_1 0 cparasitic c=4f
Xpin_s1_2 s1_2 0 cparasitic c=4f
Xpin_s1_3 s1_3 0 cparasitic c=4f
Xpin_s1_4 s1_4 0 cparasitic c=4f
Xpin_s1_5 s1_5 0 cparasitic c=4f
Xpin_s1_6 s1_6 0 cparasitic c=4f
Xpin_s2_1 s2_1 0 cparasitic c=4f
Xpin_s2_2 s2_2 0 cparasitic c=4f
Xpin_s2_3 s2_3 0 cparasitic c=4f
Xpin_s2_4 s2_4 0 cparasitic c=4f
Xpin_s2_5 s2_5 0 cparasitic c=4f
Xpin_s2_6 s2_6 0 cparasitic c=4f
Xpin_s3_1 s3_1 0 cparasitic c=4f
Xpin_s3_2 s3_2 0 cparasitic c=4f
Xpin_s3_3 s3_3 0 cparasitic c=4f
Xpin_s3_4 s3_4 0 cparasitic c=4f
Xpin_s3_5 s3_5 0 cparasitic c=4f
Xpin_s3_6 s3_6 0 cparasitic c=4f
Xpin_f1 f1 0 cparasitic c=4f
Xpin_f2 f2 0 cparasitic c=4f
Xpin_f3 f3 0 cparasitic c=4f
Xpin_f4 f4 0 cparasitic c=4f
Xpin_f5 f5 0 cparasitic c=4f
Xpin_f6 f6 0 cparasitic c=4f
Xpin_f7 f7 0 cparasitic c=4f

* The 50 ps step limit keeps at least two points on every phase edge.
.options method=gear reltol=1e-3 rshunt=1e12

.control
save v(vddd) v(xadc.phi1) v(xadc.phi1b) v(xadc.phi1e) v(xadc.phi1eb) v(xadc.phi2) v(xadc.phi2b)
+ v(xadc.phi2e) v(xadc.phi2eb) v(xadc.lat1) v(xadc.lat2) v(clk_dig)
tran 10p 360n 0 50p

let half = supply_level/2
let low = 0.1*supply_level
let high = 0.9*supply_level
let failed = 0

* PHASES, ONE CYCLE WELL AFTER RELEASE
let phi1_rise = -1
let phi1_fall = -1
let phi1e_fall = -1
let phi2_rise = -1
let phi2_fall = -1
let phi2e_fall = -1
let phi1_next = -1
let clk_dig_rise = -1
let clk_dig_fall = -1
meas tran phi1_rise when v(xadc.phi1)=$&half rise=1 td=200n
meas tran phi1_fall when v(xadc.phi1)=$&half fall=1 td=$&phi1_rise
meas tran phi1e_fall when v(xadc.phi1e)=$&half fall=1 td=$&phi1_rise
meas tran phi2_rise when v(xadc.phi2)=$&half rise=1 td=$&phi1_fall
meas tran phi2_fall when v(xadc.phi2)=$&half fall=1 td=$&phi2_rise
meas tran phi2e_fall when v(xadc.phi2e)=$&half fall=1 td=$&phi2_rise
meas tran phi1_next when v(xadc.phi1)=$&half rise=1 td=$&phi2_fall
meas tran clk_dig_rise when v(clk_dig)=$&half rise=1 td=$&phi2_rise
meas tran clk_dig_fall when v(clk_dig)=$&half fall=1 td=$&phi2_fall
* A failed measure keeps -1, and one searched from a failed instant lands early, so each instant
* must follow the one it was searched from.
let phases_found = (phi1_rise gt 0) and (phi1_fall gt phi1_rise) and (phi1e_fall gt phi1_rise)
let phases_found = phases_found and (phi2_rise gt phi1_fall) and (phi2_fall gt phi2_rise)
let phases_found = phases_found and (phi2e_fall gt phi2_rise) and (phi1_next gt phi2_fall)
let phases_found = phases_found and (clk_dig_rise gt phi2_rise) and (clk_dig_fall gt phi2_fall)
if phases_found
  let gap12_ns = (phi2_rise - phi1_fall)*1e9
  let gap21_ns = (phi1_next - phi2_fall)*1e9
  let early1_ns = (phi1_fall - phi1e_fall)*1e9
  let early2_ns = (phi2_fall - phi2e_fall)*1e9
  let phi1_high_ns = (phi1_fall - phi1_rise)*1e9
  let phi2_high_ns = (phi2_fall - phi2_rise)*1e9
  let clkdig_delay_ns = (clk_dig_rise - phi2_rise)*1e9
  let clkdig_fall_delay_ns = (clk_dig_fall - phi2_fall)*1e9
  print gap12_ns gap21_ns early1_ns early2_ns phi1_high_ns phi2_high_ns clkdig_delay_ns clkdig_fall_delay_ns
end

* EDGES
let edge_max = 0
foreach node xadc.phi1 xadc.phi1b xadc.phi1e xadc.phi1eb xadc.phi2 xadc.phi2b xadc.phi2e xadc.phi2eb xadc.lat1 xadc.lat2 clk_dig
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time trig v($node) val=$&low rise=1 td=200n targ v($node) val=$&high rise=1 td=200n
  meas tran fall_time trig v($node) val=$&high fall=1 td=200n targ v($node) val=$&low fall=1 td=200n
  if (rise_time le 0) or (fall_time le 0)
    let failed = 1
  end
  let edge_max = edge_max + (rise_time - edge_max)*(rise_time gt edge_max)
  let edge_max = edge_max + (fall_time - edge_max)*(fall_time gt edge_max)
end
if failed eq 0
  let edge_max_ns = edge_max*1e9
  print edge_max_ns
end

* EXCURSION BEYOND THE RAILS
* A phase above vddd or below vssd puts more than the supply across the gates it drives.
let highest = 0
let lowest = 0
foreach node xadc.phi1 xadc.phi1b xadc.phi1e xadc.phi1eb xadc.phi2 xadc.phi2b xadc.phi2e xadc.phi2eb
  let top = -10
  let bottom = 10
  meas tran top max v($node) from=150n to=360n
  meas tran bottom min v($node) from=150n to=360n
  if (top lt -5) or (bottom gt 5)
    let failed = 1
  end
  let highest = highest + (top - highest)*(top gt highest)
  let lowest = lowest + (bottom - lowest)*(bottom lt lowest)
end
let above_rail_mv = 1000*(highest - supply_level)
let below_rail_mv = -1000*lowest
if failed eq 0
  print above_rail_mv below_rail_mv
end

* RESIDUE HELD THROUGH EACH LATCH EDGE
* Each cycle runs phi1 rise, phi1e fall, lat1 rise, phi2 rise, phi2e fall, lat2 rise. lat1 fires
* sub-ADC1 on its hold and sub-ADC3 on residue 2, lat2 fires sub-ADC2 on residue 1 and the flash on
* residue 3. A residue is released by the first switch of its MDAC to move at the start of that MDAC's
* next sampling phase (feedback opening, output reset, input and summing-node switches closing), and
* the hold by its own switch, which tracks again in phi1e. The release is taken at the first tenth of
* a phase edge and the latch at half supply, because a mid-rail switch starts to open well before its
* gate line crosses half supply. MDAC1 and MDAC3 both sample in phi1, so the flash and sub-ADC2 share
* their release.
let cycle = 0
while cycle lt 3
  let start = 200e-9 + 50e-9*cycle
  let t_phi1 = -1
  let t_phi2 = -1
  let t_lat1 = -1
  let t_lat2 = -1
  let t_e1 = -1
  let t_e2 = -1
  meas tran t_phi1 when v(xadc.phi1)=$&half rise=1 td=$&start
  meas tran t_lat1 when v(xadc.lat1)=$&half rise=1 td=$&t_phi1
  meas tran t_e1 when v(xadc.phi1e)=$&half fall=1 td=$&t_phi1
  meas tran t_phi2 when v(xadc.phi2)=$&half rise=1 td=$&t_lat1
  meas tran t_lat2 when v(xadc.lat2)=$&half rise=1 td=$&t_phi2
  meas tran t_e2 when v(xadc.phi2e)=$&half fall=1 td=$&t_phi2
  if (t_phi1 le 0) or (t_lat1 le t_phi1) or (t_e1 le t_phi1) or (t_phi2 le t_lat1)
    let failed = 1
  end
  if (t_lat2 le t_phi2) or (t_e2 le t_phi2)
    let failed = 1
  end

  * release of residue 2, from the end of MDAC2's amplification phase
  let r_a = -1
  let r_b = -1
  let r_c = -1
  let r_d = -1
  let after = t_phi1 + 1e-9
  meas tran r_a when v(xadc.phi2)=$&low rise=1 td=$&after
  meas tran r_b when v(xadc.phi2b)=$&high fall=1 td=$&after
  meas tran r_c when v(xadc.phi2e)=$&low rise=1 td=$&after
  meas tran r_d when v(xadc.phi2eb)=$&high fall=1 td=$&after
  if (r_a le after) or (r_b le after) or (r_c le after) or (r_d le after)
    let failed = 1
  end
  let first = r_a + (r_b - r_a)*(r_b lt r_a)
  let first = first + (r_c - first)*(r_c lt first)
  let first = first + (r_d - first)*(r_d lt first)
  let sub3_lead = first - t_lat1

  * release of residues 1 and 3, from the end of their amplification phase
  let r_a = -1
  let r_b = -1
  let r_c = -1
  let r_d = -1
  let after = t_phi2 + 1e-9
  meas tran r_a when v(xadc.phi1)=$&low rise=1 td=$&after
  meas tran r_b when v(xadc.phi1b)=$&high fall=1 td=$&after
  meas tran r_c when v(xadc.phi1e)=$&low rise=1 td=$&after
  meas tran r_d when v(xadc.phi1eb)=$&high fall=1 td=$&after
  if (r_a le after) or (r_b le after) or (r_c le after) or (r_d le after)
    let failed = 1
  end
  let first = r_a + (r_b - r_a)*(r_b lt r_a)
  let first = first + (r_c - first)*(r_c lt first)
  let first = first + (r_d - first)*(r_d lt first)
  let lat2_lead = first - t_lat2
  let hold_release = r_c + (r_d - r_c)*(r_d lt r_c)
  let sub1_lead = hold_release - t_lat1

  let lat1_after_phi1e = t_lat1 - t_e1
  let lat2_after_phi2e = t_lat2 - t_e2
  if cycle eq 0
    let sub1_worst = sub1_lead
    let sub2_worst = lat2_lead
    let sub3_worst = sub3_lead
    let lat1_lag = lat1_after_phi1e
    let lat2_lag = lat2_after_phi2e
  end
  let sub1_worst = sub1_worst + (sub1_lead - sub1_worst)*(sub1_lead lt sub1_worst)
  let sub2_worst = sub2_worst + (lat2_lead - sub2_worst)*(lat2_lead lt sub2_worst)
  let sub3_worst = sub3_worst + (sub3_lead - sub3_worst)*(sub3_lead lt sub3_worst)
  let lat1_lag = lat1_lag + (lat1_after_phi1e - lat1_lag)*(lat1_after_phi1e lt lat1_lag)
  let lat2_lag = lat2_lag + (lat2_after_phi2e - lat2_lag)*(lat2_after_phi2e lt lat2_lag)
  let cycle = cycle + 1
end

if failed eq 0
  let sub1_lead_ns = sub1_worst*1e9
  let sub2_lead_ns = sub2_worst*1e9
  let sub3_lead_ns = sub3_worst*1e9
  let flash_lead_ns = sub2_lead_ns
  let residue_lead_ns = sub1_lead_ns + (sub2_lead_ns - sub1_lead_ns)*(sub2_lead_ns lt sub1_lead_ns)
  let residue_lead_ns = residue_lead_ns + (sub3_lead_ns - residue_lead_ns)*(sub3_lead_ns lt residue_lead_ns)
  let lat1_after_phi1e_ns = lat1_lag*1e9
  let lat2_after_phi2e_ns = lat2_lag*1e9
  echo "sub1_lead_ns = $&sub1_lead_ns"
  echo "sub2_lead_ns = $&sub2_lead_ns"
  echo "sub3_lead_ns = $&sub3_lead_ns"
  echo "flash_lead_ns = $&flash_lead_ns"
  echo "residue_lead_ns = $&residue_lead_ns"
  echo "lat1_after_phi1e_ns = $&lat1_after_phi1e_ns"
  echo "lat2_after_phi2e_ns = $&lat2_after_phi2e_ns"
end
.endc

.end
