hold droop of the storage cell
.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/buffer.spice"
.include "$ROOT/spice/buffer_core.spice"
.include "$ROOT/spice/line_switch.spice"

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* place the cell with its bias, its buffer and its closed line switch
Xbias vdd 0 iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp bias
Xcell vdd 0 pump_n pump_p inc dec follow store storage_cell
Xbuffer vdd 0 store follow nbias pbias ncas pcas buffer
Xline vdd 0 vdd 0 0 follow pin line_switch
Cline pin 0 20p

* hold the pump controls low through kit buffers
Vinc inc_drive 0 PULSE(0 {vdd} 1 2n 2n 1u 2)
Vdec dec_drive 0 PULSE(0 {vdd} 1 2n 2n 1u 2)
Xinc inc_drive 0 0 vdd vdd inc sky130_fd_sc_hd__buf_1
Xdec dec_drive 0 0 vdd vdd dec sky130_fd_sc_hd__buf_1

* The cell is held at each level by an ideal source whose current is the net leakage into store.
Vhold store 0 DC 0.25 AC 1
.csparam vsupply={vdd}

.control
set noaskquit

* Hold the run to one thread and rebuild the circuit under that setting, to spare CPU time.
set num_threads=1
reset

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

* keep results in the constant plot across analyses
let leak = 0
let error = 0
let capacitance = 0
let droop = 0
let leak_fa = 0
let error_mv = 0
let cap_pf = 0

let k = 0
while k < count
  let level = 0.25 + 0.05*k
  if level > top
    let level = top
  end
  alter vhold dc = $&level

  * take the leakage from the operating point
  op
  let leak = i(vhold)
  let error = v(follow) - v(store)

  * take the store capacitance at 1 Hz
  ac lin 1 1 1
  let capacitance = abs(imag(i(vhold)))/(2*pi)
  if capacitance < 0.5p or capacitance > 2p
    echo "error: store capacitance $&capacitance F at $&level V"
    quit 1
  end

  if abs(leak) < 1e-20
    echo "error: no leakage found at $&level V"
    quit 1
  end
  let droop = abs(leak)/capacitance*1e3
  let leak_fa = leak*1e15
  let error_mv = error*1e3
  let cap_pf = capacitance*1e12
  echo "level $&level V: leakage $&leak_fa fA into $&cap_pf pF, buffer error $&error_mv mV"
  echo "droop_mv_s = $&droop"
  destroy all
  let k = k + 1
end

* report the run time for the bench guide
rusage totalcputime
.endc
.end
