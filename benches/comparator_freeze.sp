Comparator freeze with a few microvolts of input: DAC control against the logic's input

.options method=gear reltol=1e-4 rshunt=1e12
.csparam supply_level={vdd}
.param offset=0

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vrefp refp_src 0 0.85
Rrefp refp_src refp_l 20
Lrefp refp_l vrefp 1n
Vrefn refn_src 0 0.35
Rrefn refn_src refn_l 20
Lrefn refn_l vrefn 1n

* CLOCK AND POWER-DOWN
Vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
Rpd pd_src pd 50
Xphase clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb lat1 lat2 clk_dig vddd 0 phase_gen
Xwlat1 lat1 0 cparasitic c=30f
Xwphi2 phi2 0 cparasitic c=40f
Xwphi2b phi2b 0 cparasitic c=40f

* THRESHOLD
* Taps t13 and t3 through the ladder's own source resistance and decoupling.
Vt13 t13_src 0 0.75625
Rt13 t13_src t13 4k
Xct13 t13 0 cap_cmim w=26u l=26u
Vt3 t3_src 0 0.44375
Rt3 t3_src t3 4k
Xct3 t3 0 cap_cmim w=26u l=26u

* SIGNAL
* The first decision goes strongly low, so that a comparator still undecided at the freeze holds the
* opposite of the late decision. The test level then sits offset volts from the +312.5 mV threshold
* for the decision after 70 ns.
Vinp inp_src 0 pwl(0 {0.6 + (0.3125 - 50m)/2} 60n {0.6 + (0.3125 - 50m)/2} 60.5n {0.6 + (0.3125 + offset)/2})
Vinn inn_src 0 pwl(0 {0.6 - (0.3125 - 50m)/2} 60n {0.6 - (0.3125 - 50m)/2} 60.5n {0.6 - (0.3125 + offset)/2})
Rinp inp_src inp 100
Rinn inn_src inn 100
Xchp inp 0 cap_cmim w=26u l=26u
Xchn inn 0 cap_cmim w=26u l=26u

* DEVICE UNDER TEST
* Clocked and frozen as a sub-ADC1 comparator.
Xdut inp inn t13 t3 lat1 phi2 q qb vdda 0 vddd 0 comparator

* DAC SLICE OF MDAC1
Xdac botp botn q qb phi2 phi2b vrefp vrefn vdda 0 dac_slice wp=4u wn=2u
Xplatep top botp mdac1_half
Xplaten top botn mdac1_half
Rtop top 0 1meg

* LOGIC INPUT
Xflop dq dqn clk_dig q rstb vddd 0 sg13g2_dfrbp_1
Vrstb rstb 0 {vdd}
Xwq q 0 cparasitic c=10f
Xwqb qb 0 cparasitic c=10f

.include $ROOT/circuit/mdac_units.spice
.include $ROOT/circuit/dac_slice.spice

.control
save v(lat1) v(phi2) v(clk_dig) v(q) v(qb) v(botp) v(botn) v(dq)
let half = supply_level/2

* BISECTION ON THE INPUT
* Each run steps the test level towards the trip point of the third decision. Every run is checked,
* so the last ones sit within a few microvolts of the trip point. The window is printed only when
* both decisions were seen, because a comparator that never changes its decision leaves the
* bisection at one end of its starting bracket, with no trip point inside it.
let low = -40m
let high = 40m
let seen_high = 0
let seen_low = 0
let runs = 0
let mismatches = 0
let undecided = 0
while runs lt 14
  let middle = (low + high) / 2
  alterparam offset = $&middle
  reset
  tran 0.2n 115n
  meas tran latch when v(lat1)=$&half rise=1 from=70n
  meas tran amplify when v(phi2)=$&half rise=1 from=$&latch
  meas tran release when v(phi2)=$&half fall=1 from=$&amplify
  meas tran capture when v(clk_dig)=$&half rise=1 from=$&amplify
  let before_release = release - 0.2n
  let after_capture = capture + 2n
  meas tran plate find v(botp) at=$&before_release
  meas tran plate_n find v(botn) at=$&before_release
  meas tran held find v(q) at=$&before_release
  meas tran logic find v(dq) at=$&after_capture
  let dac_high = plate gt plate_n
  let logic_high = logic gt half
  let held_high = held gt half
  if (dac_high ne logic_high) or (held_high ne logic_high)
    let mismatches = mismatches + 1
  end
  meas tran q_start find v(q) at=$&amplify
  if abs(q_start - half) lt 0.3 * supply_level
    let undecided = undecided + 1
  end
  if held_high
    let high = middle
    let seen_high = 1
  else
    let low = middle
    let seen_low = 1
  end
  let runs = runs + 1
end
echo "freeze_mismatches = $&mismatches"
echo "undecided_at_freeze = $&undecided"
if seen_high and seen_low
  let window_uv = (high - low) * 1e6
  echo "freeze_window_uv = $&window_uv"
else
  echo "the decision never changed between -40 and +40 mV: no freeze window"
end
.endc

.end
