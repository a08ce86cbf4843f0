Readout buffer loop gain with the sixteen-input mux as load

.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/buffer.spice"
.include "$ROOT/spice/buffer_core.spice"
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

* Every operating point of the sweep after the first starts from nodesets at the last
* level's solution, which the control loop sets by alterparam and reset. From Newton's
* own first guess each one took about 2,000 iterations of gmin stepping. keepopinfo
* keeps each ac's operating point as a plot, from which the loop reads the seeds.
.options keepopinfo
.param core_ab_n=0 core_ab_p=0 core_fold_nl=0 core_fold_nr=0
+ core_fold_pl=0 core_fold_pr=0 core_gate_n=0 core_gate_p=0
+ core_mirror=0 core_top_l=0 core_tail_n=0 core_tail_p=0
.param other_ab_n=0 other_ab_p=0 other_fold_nl=0 other_fold_nr=0
+ other_fold_pl=0 other_fold_pr=0 other_gate_n=0 other_gate_p=0
+ other_mirror=0 other_top_l=0 other_tail_n=0 other_tail_p=0
.param cmp_fa1=0 cmp_fa2=0 cmp_fb1=0 cmp_fb2=0
.nodeset v(xcore.ab_n)={core_ab_n} v(xcore.ab_p)={core_ab_p}
+ v(xcore.fold_nl)={core_fold_nl} v(xcore.fold_nr)={core_fold_nr}
+ v(xcore.fold_pl)={core_fold_pl} v(xcore.fold_pr)={core_fold_pr}
+ v(xcore.gate_n)={core_gate_n} v(xcore.gate_p)={core_gate_p}
+ v(xcore.mirror)={core_mirror} v(xcore.top_l)={core_top_l}
+ v(xcore.tail_n)={core_tail_n} v(xcore.tail_p)={core_tail_p}
.nodeset v(xother.xcore.ab_n)={other_ab_n} v(xother.xcore.ab_p)={other_ab_p}
+ v(xother.xcore.fold_nl)={other_fold_nl} v(xother.xcore.fold_nr)={other_fold_nr}
+ v(xother.xcore.fold_pl)={other_fold_pl} v(xother.xcore.fold_pr)={other_fold_pr}
+ v(xother.xcore.gate_n)={other_gate_n} v(xother.xcore.gate_p)={other_gate_p}
+ v(xother.xcore.mirror)={other_mirror} v(xother.xcore.top_l)={other_top_l}
+ v(xother.xcore.tail_n)={other_tail_n} v(xother.xcore.tail_p)={other_tail_p}
.nodeset v(xcmp.fa1)={cmp_fa1} v(xcmp.fa2)={cmp_fa2} v(xcmp.fb1)={cmp_fb1} v(xcmp.fb2)={cmp_fb2}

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
let index = 0
while index < steps + 0.5
  let level = 0.25 + index*pitch
  let switch_state = 1
  while switch_state > -0.5
    echo "loop at $&level V, line switch state $&switch_state (1 on, 0 hold)"
    let on_level = switch_state*supply
    alter von dc = $&on_level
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

    * Seed the open line and the next level from the line-on solution. Drop the plots
    * after each point, because with the sweep's plots kept the seed loops slowed to
    * about 2 s a level.
    if switch_state > 0.5
      setplot previous
      foreach node ab_n ab_p fold_nl fold_nr fold_pl fold_pr gate_n gate_p mirror top_l tail_n tail_p
        let seed = v(xcore.$node)
        alterparam core_$node = $&seed
        let seed = v(xother.xcore.$node)
        alterparam other_$node = $&seed
      end
      foreach node fa1 fa2 fb1 fb2
        let seed = v(xcmp.$node)
        alterparam cmp_$node = $&seed
      end
      reset
    end
    destroy all
    let switch_state = switch_state - 1
  end
  let index = index + 1
end

* report the run time for the bench guide
rusage totalcputime
.endc
.end
