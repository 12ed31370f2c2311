phase generator timing and power-down current

.options method=gear reltol=1e-4
.csparam supply_level={vdd}

* SUPPLY, CLOCK AND PD
vsupply vddd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclock clock_source clk 50
vpd pd_source 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
rpd pd_source pd 50

xdut clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb lat1 lat2 clk_dig vddd 0 phase_gen

* OUTPUT LOADS
cphi1 phi1 0 0.5p
cphi1b phi1b 0 0.5p
cphi1e phi1e 0 0.5p
cphi1eb phi1eb 0 0.5p
cphi2 phi2 0 0.5p
cphi2b phi2b 0 0.5p
cphi2e phi2e 0 0.5p
cphi2eb phi2eb 0 0.5p
clat1 lat1 0 0.5p
clat2 lat2 0 0.5p
cclk_dig clk_dig 0 0.5p

.control
save phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb lat1 lat2 clk_dig i(vsupply)
tran 50p 700n

let half = supply_level/2
let low = 0.1*supply_level
let high = 0.9*supply_level

* POWER-DOWN STATE, CLOCK RUNNING
meas tran pd_average avg i(vsupply) from=100n to=400n
meas tran pd_swing pp v(phi1) from=100n to=400n
let pd_current_na = -pd_average*1e9
print pd_current_na

* PHASES, ONE CYCLE WELL AFTER RELEASE
meas tran phi1_rise when v(phi1)=$&half rise=1 td=590n
meas tran phi1_fall when v(phi1)=$&half fall=1 td=$&phi1_rise
meas tran phi1e_fall when v(phi1e)=$&half fall=1 td=$&phi1_rise
meas tran phi2_rise when v(phi2)=$&half rise=1 td=$&phi1_fall
meas tran phi2_fall when v(phi2)=$&half fall=1 td=$&phi2_rise
meas tran phi2e_fall when v(phi2e)=$&half fall=1 td=$&phi2_rise
meas tran phi1_next when v(phi1)=$&half rise=1 td=$&phi2_fall
meas tran clk_dig_rise when v(clk_dig)=$&half rise=1 td=$&phi2_rise
meas tran clk_dig_fall when v(clk_dig)=$&half fall=1 td=$&phi2_fall

let gap12_ns = (phi2_rise - phi1_fall)*1e9
let gap21_ns = (phi1_next - phi2_fall)*1e9
let early1_ns = (phi1_fall - phi1e_fall)*1e9
let early2_ns = (phi2_fall - phi2e_fall)*1e9
let phi1_high_ns = (phi1_fall - phi1_rise)*1e9
let phi2_high_ns = (phi2_fall - phi2_rise)*1e9
let clkdig_delay_ns = (clk_dig_rise - phi2_rise)*1e9
let clkdig_fall_delay_ns = (clk_dig_fall - phi2_fall)*1e9
print gap12_ns gap21_ns early1_ns early2_ns phi1_high_ns phi2_high_ns clkdig_delay_ns clkdig_fall_delay_ns

* EDGES
meas tran edge_max trig v(phi1) val=$&low rise=1 td=590n targ v(phi1) val=$&high rise=1 td=590n
foreach node phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb lat1 lat2 clk_dig
  meas tran rise_time trig v($node) val=$&low rise=1 td=590n targ v($node) val=$&high rise=1 td=590n
  meas tran fall_time trig v($node) val=$&high fall=1 td=590n targ v($node) val=$&low fall=1 td=590n
  let edge_max = edge_max + (rise_time - edge_max)*(rise_time gt edge_max)
  let edge_max = edge_max + (fall_time - edge_max)*(fall_time gt edge_max)
  unlet rise_time fall_time
end
let edge_max_ns = edge_max*1e9
print edge_max_ns

* EXCURSION BEYOND THE RAILS
* A phase above vddd or below vssd puts more than the supply across the gates it drives.
let highest = 0
let lowest = 0
foreach node phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
  meas tran top max v($node) from=450n to=700n
  meas tran bottom min v($node) from=450n to=700n
  let highest = highest + (top - highest)*(top gt highest)
  let lowest = lowest + (bottom - lowest)*(bottom lt lowest)
  unlet top bottom
end
let above_rail_mv = 1000*(highest - supply_level)
let below_rail_mv = -1000*lowest
print above_rail_mv below_rail_mv

* SUPPLY POWER WHILE RUNNING, LOADS INCLUDED
meas tran run_average avg i(vsupply) from=600n to=700n
let power_uw = -run_average*supply_level*1e6
print power_uw
.endc

.end
