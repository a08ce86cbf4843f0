Readout buffer loop gain over the output range

.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/buffer.spice"
.include "$ROOT/spice/comparator.spice"
.include "$ROOT/spice/mux.spice"
.include "$ROOT/spice/line_switch.spice"
.include "$ROOT/spice/park.spice"

* bias from the bench reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias vdd 0 iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp bias

* Lbreak closes the feedback wire for the operating point only, and Cinject
* carries the test signal onto inn at every analysis frequency.
Vin in 0 0.9
Xcore vdd 0 in inn out nbias pbias ncas pcas buffer_core
Lbreak out inn 1e9
Cinject inn inject 1e3
Vinject inject 0 dc 0 ac 1

* radio bias line behind its switch, closed (on) or open (hold)
.param line_state=1
Von on 0 {line_state*vdd}
Xline vdd 0 on 0 0 out pin line_switch
Cline pin 0 20p

* the selected mux input, its select through a kit buffer
Vselect select 0 PWL(0 {vdd} 1 {vdd})
Xselbuf select 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_1
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Xmux vdd 0 out other other other sel0 sel1 sel2 sel3 cell mux
Xpark vdd 0 sel0 sel1 sel2 sel3 cell park

* another cell's buffer on the idle mux inputs
Vstore other_store 0 0.9
Xother vdd 0 other_store other_inner nbias pbias ncas pcas buffer
Xotherline vdd 0 vdd 0 0 other_inner other line_switch
Cother other 0 20p

* The ramp sits 5 mV above the cell, so the comparator input is biased next to its trip point.
Vramp ramp in PWL(0 5m 1 5m)
Xcmp vdd 0 ramp cell nbias_cmp pbias_cmp cmp comparator
Xcmpbuf cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_1

.csparam supply = {vdd}

.control
set noaskquit

* Hold the run to one thread and rebuild the circuit under that setting. A run
* left with the default thread pool took about 80 s of CPU at tt instead of 48 s.
set num_threads=1
reset

* pick the top level of the corner and an even grid of at most 50 mV
let top = 1.46
if supply > 1.9
  let top = 1.65
end
let steps = ceil((top - 0.25)/0.05)
let pitch = (top - 0.25)/steps
let index = 0

* keep the loop variables in the constant plot, which every analysis can read
let level = 0
let switch_state = 1
let on_level = 0
let k = 0
let ramp_top = 0
let ramp_low = 0
let park_move_mv = 0
let dip_mv = 0
let settle_us = 0
let cells = vector(2)
let cells[0] = 0.3
let cells[1] = 1.46

* measure the return ratio at every level, line closed and then open
while switch_state > -0.5
  let on_level = switch_state*supply
  alter von dc = $&on_level
  let index = 0
  while index < steps + 0.5
    let level = 0.25 + index*pitch
    echo "loop at $&level V, line switch state $&switch_state (1 on, 0 hold)"
    alter vin dc = level
    ac dec 20 100 10meg
    let gain = -v(out)/v(inn)
    let gain_db = db(gain)
    let phase_deg = 180/pi*cph(gain)

    * A failed measure keeps its old value, so both are preset and only a fresh crossing is printed.
    let ugf_hz = 0
    let phase_at_ugf = -1000
    if gain_db[0] > 0
      meas ac ugf_hz when gain_db=0 fall=last
      if ugf_hz > 0
        meas ac phase_at_ugf find phase_deg at=ugf_hz
      end
    end
    if phase_at_ugf > -1000
      let margin = 180 + phase_at_ugf
      echo "pm_deg = $&margin"
    end
    let index = index + 1
  end
  let switch_state = switch_state - 1
end

* Close the loop for the transient: the break becomes a short wire and the injection
* capacitor, which holds inn for the operating point, is taken out.
alter lbreak = 1e-6
alter cinject = 1e-18
alter von dc = 0

* park, ramp reset at 2 us, select at 6 us, line in hold
let k = 0
while k < 2
  let level = cells[k]
  let ramp_top = 1.6 - level
  let ramp_low = -level
  alter vin dc = $&level
  alter @vramp[pwl] = [ 0 $&ramp_top 2u $&ramp_top 2.01u $&ramp_low ]
  alter @vselect[pwl] = [ 0 0 6u 0 6.002u $&supply ]
  tran 5n 40u 0 20n

  * park held against the ramp reset
  meas tran parked_before find v(cell) at=1.9u
  meas tran parked_after find v(cell) at=5.9u
  let park_move_mv = abs(parked_after - parked_before)*1e3
  echo "park_v = $&parked_after"
  echo "park_move_mv = $&park_move_mv"

  * read node within 0.1 mV of its final value
  meas tran read_final find v(cell) at=40u
  meas tran inner_low min v(out) from=6u to=10u
  let dip_mv = (read_final - inner_low)*1e3
  let miss = abs(v(cell) - read_final)
  meas tran settled when miss=0.1m fall=last from=6u to=40u
  let settle_us = (settled - 6u)*1e6
  echo "select from the park to $&level V: inner node down by $&dip_mv mV"
  echo "select_settle_us = $&settle_us"
  let k = k + 1
end

* report the run time for the bench guide
rusage totalcputime
.endc
.end
