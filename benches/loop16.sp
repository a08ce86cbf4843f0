Readout buffer loop gain with the sixteen-input mux as load

.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/buffer.spice"
.include "$ROOT/spice/comparator.spice"
.include "$ROOT/spice/mux16.spice"
.include "$ROOT/spice/line_switch.spice"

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
Von on 0 {vdd}
Xline vdd 0 on 0 0 out pin line_switch
Cline pin 0 20p

* the selected mux input
Vsel0 sel0 0 {vdd}
Vidle idle 0 0
Xmux vdd 0 out other other other other other other other other other other other other other other other
+ sel0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle cell mux16

* another cell's buffer on the fifteen idle mux inputs
Vstore other_store 0 0.9
Xother vdd 0 other_store other_inner nbias pbias ncas pcas buffer
Xotherline vdd 0 vdd 0 0 other_inner other line_switch
Cother other 0 20p

* The ramp sits 5 mV above the cell, so the comparator input is biased next to its trip point.
Vramp ramp in 5m
Xcmp vdd 0 ramp cell nbias_cmp pbias_cmp cmp comparator
Xcmpbuf cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_1

.csparam supply = {vdd}

.control
set noaskquit

* run on one thread, and rebuild the circuit under that setting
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

* report the run time for the bench guide
rusage totalcputime
.endc
.end
