bootstrap_stress: gate stress of the bootstrapped switches and sub-ADC1 hold timing, stage 1 in its converter setting
.include $ROOT/circuit/mdac2.spice
.include $ROOT/circuit/sub_adc.spice
.include $ROOT/circuit/sample_hold.spice

* The operating point starts from gmin stepping: a direct first Newton iteration stopped with NaN
* node voltages at ss_cold.
.options method=gear reltol=1e-4 rshunt=1e12 noopiter
.param pd_time=461n
.param wake_time=2n
.csparam supply_level={vdd}
.csparam pd_level_time={pd_time}
.csparam wake_level_time={wake_time}

* Tracking is fitted from here on, after the bias and the common-mode loops have woken up
.csparam fit_start=211n

* Lowest constant-current threshold of the hold device over the input range at ff_hot
.csparam hold_vth=0.3

.include $ROOT/benches/sources.inc

* CLOCK AND POWER-DOWN
* The bench starts in power-down, as the converter does, where the common-mode loops hold their
* capacitors at their working charge. pd rises again in the middle of a tracking phase while the input
* is near its peak, and the input keeps swinging for more than one of its periods in power-down.
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {vdd} {wake_time} {vdd} {wake_time + 0.2n} 0 {pd_time} 0 {pd_time + 0.2n} {vdd})
Rpd pd_src pd 50
Vpdb pdb_src 0 pwl(0 0 {wake_time} 0 {wake_time + 0.2n} {vdd} {pd_time} {vdd} {pd_time + 0.2n} 0)
Rpdb pdb_src pdb 50

* INPUT, +1 DBFS AT 9.0625 MHZ
Vinp inp_src 0 sin(0.6 0.2805 9.0625meg)
Vinn inn_src 0 sin(0.6 -0.2805 9.0625meg)
Rinp inp_src vinp 50
Rinn inn_src vinn 50

* CLOCKS, BIAS AND REFERENCES
* Stage 3, the flash and sub-ADC2 are left out, so the phases carry less load than in the converter
* and their edges are a little faster here.
Xphase clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb lat1 lat2 clk_dig vddd 0 phase_gen
Xbias pd pdb ib1 ib2 ib3 vcmi vdda 0 bias
Xladder vrefp vrefn pd t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda 0 ladder
Xdecp vrefp 0 cap_cmim w=80u l=80u     ; on-chip decoupling of the converter
Xdecn vrefn 0 cap_cmim w=80u l=80u
Xdecm vcm 0 cap_cmim w=40u l=40u

* STAGE 1
Xmdac1 vinp vinn r1p r1n r1p r1n cm1 cm1 vrefp vrefn vcmi vcm s1_1 s1_2 s1_3 s1_4 s1_5 s1_6
+ s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 phi1 phi1b phi1e phi1eb phi2 phi2b ib1 pd pdb vdda 0 vddd 0 mdac1
Xhold vinp vinn holdp holdn phi1e phi1eb lat1 vcmi vdda 0 sample_hold
Xsub1 holdp holdn t3 t5 t7 t9 t11 t13 lat1 phi2 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6
+ s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 vdda 0 vddd 0 sub_adc

* NEXT STAGE
* MDAC2 holds fixed decisions that put every DAC half at a reference.
Vhi hi 0 {vdd}
Vlo lo 0 0
Xmdac2 r1p r1n r2p r2n r2p r2n cm2 cm2 vrefp vrefn vcmi vcm hi hi hi lo lo lo lo lo lo hi hi hi
+ phi2 phi2b phi2e phi2eb phi1 phi1b ib2 pd pdb vdda 0 vddd 0 mdac2

* WIRE LOADS
* The converter's own estimates for these nets.
Xwvp vinp 0 cparasitic c=30f
Xwvn vinn 0 cparasitic c=30f
Xw1p r1p 0 cparasitic c=20f
Xw1n r1n 0 cparasitic c=20f
Xwphi1 phi1 0 cparasitic c=40f
Xwphi1b phi1b 0 cparasitic c=40f
Xwphi2 phi2 0 cparasitic c=40f
Xwphi2b phi2b 0 cparasitic c=40f
Xwphi1e phi1e 0 cparasitic c=30f
Xwlat1 lat1 0 cparasitic c=30f
Xwcmi vcmi 0 cparasitic c=30f

.control
* SWITCHES
set switches = ( xmdac1.xbsp xmdac1.xbsn xhold.xholdp xhold.xholdn )
* MDAC1 runs on its flat extraction, where net n of instance x is named x_n
set prefixes = ( xmdac1.xbsp_ xmdac1.xbsn_ xhold.xholdp. xhold.xholdn. )
set inputs = ( vinp vinn vinp vinn )
set outputs = ( xmdac1.bfp xmdac1.bfn holdp holdn )
set gate_nets = ( xmdac1.vgp xmdac1.vgn xhold.vghp xhold.vghn )
set clocks = ( phi1 phi1 phi1e phi1e )
set clocks_b = ( phi1b phi1b phi1eb phi1eb )
set sides = ( p n p n )

* TERMINALS OF BOOTSTRAP_SWITCH
* One column a device in netlist order (drain, gate, source, bulk). Keep it with the cell.
set internals = ( top bottom release gate_cascode pgate release_starve )
set devices = ( xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm9 xm10 xm11 )
set drains = ( vout bottom top vg gate_cascode vg bottom pgate pgate release release )
set gates = ( vg release vg vdda phib pgate vg phi phi phi phi )
set sources = ( vin vssa vdda gate_cascode vssa top vin bottom vdda vdda release_starve )
set bulks = ( vssa vssa top vssa vssa top vssa vssa vdda vdda vssa )

save vinp vinn holdp holdn phi1 phi1b phi1e phi1eb lat1 vdda vcmi
save xmdac1.bfp xmdac1.bfn xmdac1.vgp xmdac1.vgn xhold.vghp xhold.vghn xmdac1.sump xmdac1.sumn
save xhold.returnp xhold.returnn
foreach prefix $prefixes
  foreach node $internals
    save {$prefix}$node
  end
end
foreach side p n
  foreach plate 1 2 3 4 5 6
    save xmdac1.b{$plate}$side
  end
end

tran 0.1n 570n 0 0.2n

let half = supply_level/2
let period = 50n
let vssa_wave = 0*time
let running = (time gt wake_level_time)*(time lt pd_level_time)

* GATE STRESS
* Each switch's turn-on and turn-off are the 2 ns after its own clock crosses half supply. The
* first edges after start-up give the offsets, which repeat every period.
let vgs_max_v = 0
let vgd_max_v = 0
let vds_max_v = 0
let junction_max_v = 0
set vgs_where = none
set vgd_where = none
set states = ( tracking turn_on turn_off off power_down )
foreach state $states
  let gs_$state = 0
  let gd_$state = 0
end
let index = 1
while index le 4
  set sw = $switches[$&index]
  set prefix = $prefixes[$&index]
  set clock = $clocks[$&index]
  meas tran clock_rise when v($clock)=half rise=1 td=60n
  meas tran clock_fall when v($clock)=half fall=1 td=clock_rise
  let since_rise = time - clock_rise - period*floor((time - clock_rise)/period)
  let since_fall = time - clock_fall - period*floor((time - clock_fall)/period)
  let high = v($clock) gt half
  let m_turn_on = running*(since_rise lt 2n)
  let m_turn_off = running*(since_fall lt 2n)*(1 - m_turn_on)
  let m_tracking = running*high*(1 - m_turn_on)*(1 - m_turn_off)
  let m_off = running*(1 - high)*(1 - m_turn_on)*(1 - m_turn_off)
  let m_power_down = 1 - running

  * local names of the cell's nets
  let n_vin = v($inputs[$&index])
  let n_vout = v($outputs[$&index])
  let n_vg = v($gate_nets[$&index])
  let n_phi = v($clock)
  let n_phib = v($clocks_b[$&index])
  let n_vdda = v(vdda)
  let n_vssa = vssa_wave
  foreach node $internals
    let n_$node = v({$prefix}$node)
  end

  let device = 1
  while device le 11
    set name = $devices[$&device]
    set drain = $drains[$&device]
    set gate = $gates[$&device]
    set source = $sources[$&device]
    set bulk = $bulks[$&device]
    let gate_source = abs(n_$gate - n_$source)
    let gate_drain = abs(n_$gate - n_$drain)
    let peak = vecmax(abs(n_$drain - n_$source))
    let vds_max_v = vds_max_v + (peak - vds_max_v)*(peak gt vds_max_v)
    let peak = vecmax(abs(n_$bulk - n_$drain))
    let junction_max_v = junction_max_v + (peak - junction_max_v)*(peak gt junction_max_v)
    let peak = vecmax(abs(n_$bulk - n_$source))
    let junction_max_v = junction_max_v + (peak - junction_max_v)*(peak gt junction_max_v)
    foreach state $states
      let stress = vecmax(gate_source*m_$state)
      let gs_$state = gs_$state + (stress - gs_$state)*(stress gt gs_$state)
      if stress gt vgs_max_v
        let vgs_max_v = stress
        set vgs_where = "{$sw}.$name in $state"
      end
      let stress = vecmax(gate_drain*m_$state)
      let gd_$state = gd_$state + (stress - gd_$state)*(stress gt gd_$state)
      if stress gt vgd_max_v
        let vgd_max_v = stress
        set vgd_where = "{$sw}.$name in $state"
      end
    end
    let device = device + 1
  end

  * main devices that share the MDAC1 booster
  if index le 2
    set side = $sides[$&index]
    foreach plate 1 2 3 4 5 6
      let gate_source = abs(n_vg - n_vin)
      let gate_drain = abs(n_vg - v(xmdac1.b{$plate}$side))
      let peak = vecmax(abs(n_vin - v(xmdac1.b{$plate}$side)))
      let vds_max_v = vds_max_v + (peak - vds_max_v)*(peak gt vds_max_v)
      foreach state $states
        let stress = vecmax(gate_source*m_$state)
        let gs_$state = gs_$state + (stress - gs_$state)*(stress gt gs_$state)
        if stress gt vgs_max_v
          let vgs_max_v = stress
          set vgs_where = "xmdac1.xms{$plate}$side in $state"
        end
        let stress = vecmax(gate_drain*m_$state)
        let gd_$state = gd_$state + (stress - gd_$state)*(stress gt gd_$state)
        if stress gt vgd_max_v
          let vgd_max_v = stress
          set vgd_where = "xmdac1.xms{$plate}$side in $state"
        end
      end
    end
  end
  let index = index + 1
end

* PHASE AND PLATE LEVELS
* Gates on the phases and drains on the MDAC1 plates see whatever these reach.
let phase_peak_v = vecmax(v(phi1))
let phase_floor_v = vecmin(v(phi1))
foreach phase phi1b phi1e phi1eb
  let peak = vecmax(v($phase))
  let phase_peak_v = phase_peak_v + (peak - phase_peak_v)*(peak gt phase_peak_v)
  let peak = vecmin(v($phase))
  let phase_floor_v = phase_floor_v + (peak - phase_floor_v)*(peak lt phase_floor_v)
end
let plate_peak_v = 0
foreach side p n
  foreach plate f 1 2 3 4 5 6
    let peak = vecmax(v(xmdac1.b{$plate}$side))
    let plate_peak_v = plate_peak_v + (peak - plate_peak_v)*(peak gt plate_peak_v)
  end
end

* HOLD-OFF MARGIN
* The hold device is off once vg falls to its lower terminal plus hold_vth. The margin is lat1
* at half supply minus that instant, the worst of both sides over the six samples before pd.
let hold_off_margin_ns = 1
let index = 3
while index le 4
  let lower = v($inputs[$&index]) + (v($outputs[$&index]) - v($inputs[$&index]))*(v($outputs[$&index]) lt v($inputs[$&index]))
  let overdrive = v($gate_nets[$&index]) - lower
  let sample = 1
  while sample le 6
    meas tran edge when v(phi1e)=half fall=$&sample td=60n
    let start = edge - 1n
    meas tran hold_off when overdrive=hold_vth fall=1 td=$&start
    meas tran latch when v(lat1)=half rise=1 td=$&start
    let margin = 1e9*(latch - hold_off)
    let hold_off_margin_ns = hold_off_margin_ns + (margin - hold_off_margin_ns)*(margin lt hold_off_margin_ns)
    let sample = sample + 1
  end
  let index = index + 1
end

* TRACKING TIME CONSTANT
* Least-squares fit of the lag against the slope of the voltage across each capacitor, sample by
* sample, over both sides and the settled part of each tracking phase, which ends 0.5 ns before phi1e
* falls. An MDAC1 plate is taken against its summing node, whose switch to vcmi carries the charge of
* all seven plates of a side, and the hold plate against its own return device to vcmi.
meas tran phase_rise when v(phi1)=half rise=1 td=60n
meas tran phase_end when v(phi1e)=half fall=1 td=phase_rise
let since_rise = time - phase_rise - period*floor((time - phase_rise)/period)
let window = running*(time gt fit_start)*(since_rise gt 5n)*(since_rise lt (phase_end - phase_rise - 0.5n))
let last = length(time) - 1
let before = last - 1
let weight = window[1,$&last]
let interval = time[1,$&last] - time[0,$&before] + 1e-18
set plates = ( xmdac1.bfp xmdac1.bfn xmdac1.b1p xmdac1.b1n holdp holdn )
set returns = ( xmdac1.sump xmdac1.sumn xmdac1.sump xmdac1.sumn xhold.returnp xhold.returnn )
set kinds = ( mdac half hold )
let kindnumber = 1
while kindnumber le 3
  set kind = $kinds[$&kindnumber]
  let numerator = 0
  let denominator = 0
  foreach side 1 2
    let position = 2*kindnumber - 2 + $side
    set plate = $plates[$&position]
    set reference = $returns[$&position]
    let across = v($plate) - v($reference)
    let driven = v($inputs[$side]) - v(vcmi)
    let step = across[1,$&last] - across[0,$&before]
    let lag = driven[1,$&last] - across[1,$&last]
    let numerator = numerator + mean(weight*lag*step)
    let denominator = denominator + mean(weight*step*step/interval)
  end
  let tau_{$kind}_ns = 1e9*numerator/denominator
  let kindnumber = kindnumber + 1
end
let tau_plates_ns = tau_mdac_ns + (tau_half_ns - tau_mdac_ns)*(tau_half_ns gt tau_mdac_ns)
let tau_mismatch_pct = 100*abs(tau_hold_ns - tau_mdac_ns)/tau_mdac_ns
let peak = 100*abs(tau_hold_ns - tau_half_ns)/tau_half_ns
let tau_mismatch_pct = tau_mismatch_pct + (peak - tau_mismatch_pct)*(peak gt tau_mismatch_pct)

print vgs_max_v vgd_max_v vds_max_v junction_max_v phase_peak_v phase_floor_v plate_peak_v
print hold_off_margin_ns tau_mdac_ns tau_half_ns tau_plates_ns tau_hold_ns tau_mismatch_pct
echo "vgs_max_v set by $vgs_where"
echo "vgd_max_v set by $vgd_where"
foreach state $states
  let shown_gs = gs_$state
  let shown_gd = gd_$state
  echo "worst in $state: gate-source $&shown_gs V, gate-drain $&shown_gd V"
end
.endc
.end
