pump steps of the storage cell
.include "$ROOT/spice/storage_cell.spice"
.include "$ROOT/spice/buffer.spice"
.include "$ROOT/spice/buffer_core.spice"
.include "$ROOT/spice/line_switch.spice"
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* place the cell with its bias, its buffer and its closed line switch
Xbias vdd 0 iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp bias
Xcell vdd 0 pump_n pump_p inc dec follow store storage_cell
Xbuffer vdd 0 store follow nbias pbias ncas pcas buffer
Xline vdd 0 vdd 0 0 follow pin line_switch
Cline pin 0 20p

* drive one up pulse, then one down pulse a frame later, through kit buffers
Vinc inc_drive 0 PULSE(0 {vdd} 2u 2n 2n 8u 1)
Vdec dec_drive 0 PULSE(0 {vdd} 102u 2n 2n 8u 1)
Xinc inc_drive 0 0 vdd vdd inc sky130_fd_sc_hd__buf_1
Xdec dec_drive 0 0 vdd vdd dec sky130_fd_sc_hd__buf_1

* set the start level, moved by alterparam
.param vstart=0.25
.ic v(store)={vstart}
.csparam vsupply={vdd}

* A 1 mV step on 1.6 V needs more than the default reltol.
* Integrate with Gear. The trapezoidal rule left the idle nfet source ringing about
* 60 uV off the inner node after a pulse, which moved the store on by up to 0.2 mV.
.option reltol=1e-5 method=gear

.control
set noaskquit

* Hold the run to one thread and rebuild the circuit under that setting, to spare CPU time.
set num_threads=1
reset
save v(store)

* choose the top level
let top = 1.46
if vsupply > 1.9
  let top = 1.65
end
let count = floor((top - 0.25)/0.05 + 1e-6) + 1
let last = 0.25 + 0.05*(count - 1)
if last < top - 1e-6
  let count = count + 1
end
echo "levels from 0.25 V to $&top V: $&count"

let k = 0
while k < count
  let level = 0.25 + 0.05*k
  if level > top
    let level = top
  end
  alterparam vstart = $&level
  reset
  tran 1u 200u 0 1u

  * Read each step 90 us after its pulse. The buffer takes some tens of
  * microseconds to bring follow back onto the store, and the idle pump devices
  * add several percent of a step meanwhile.
  let tend = time[length(time) - 1]
  if tend < 199.9u
    echo "error: transient stopped at $&tend s at $&level V"
    quit 1
  end
  linearize v(store)
  let vbefore = v(store)[1]
  let vup = v(store)[100]
  let vdown = v(store)[200]

  let up = (vup - vbefore)*1e3
  let down = (vup - vdown)*1e3
  if up <= 0 or down <= 0
    echo "error: no step at $&level V (up $&up mV, down $&down mV)"
    quit 1
  end
  let ratio = up/down
  echo "level $&vbefore V"
  echo "step_mv = $&up"
  echo "step_mv = $&down"
  echo "ratio = $&ratio"
  destroy all
  let k = k + 1
end

* report the run time for the bench guide
rusage totalcputime
.endc
.end
