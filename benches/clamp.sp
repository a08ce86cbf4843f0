bias line switch, clamp and edges
.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/buffer.spice"
.include "$ROOT/spice/line_switch.spice"
.include "$ROOT/spice/channel.spice"

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* place one storage channel with its bias
Xbias vdd 0 iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp bias
Xchannel vdd 0 pump_n pump_p nbias pbias ncas pcas inc dec line_on line_clamp store inner pin channel
Cline pin 0 20p

* drive the line controls through kit buffers, as the sequencer does
Von on_drive 0 PWL(0 0 1 0)
Vclamp clamp_drive 0 PWL(0 {vdd} 1 {vdd})
Xonbuf on_drive 0 0 vdd vdd line_on sky130_fd_sc_hd__buf_1
Xclampbuf clamp_drive 0 0 vdd vdd line_clamp sky130_fd_sc_hd__buf_1

* the radio forcing the pin through 100 Ohm, or letting it go
Vforce force 0 0
Rforce force pin 1e15

* hold the pump controls low through kit buffers
Vinc inc_drive 0 0
Vdec dec_drive 0 0
Xinc inc_drive 0 0 vdd vdd inc sky130_fd_sc_hd__buf_1
Xdec dec_drive 0 0 vdd vdd dec sky130_fd_sc_hd__buf_1

* The store is held by an ideal source for the operating points, whose current is
* the net leakage into the store, and is set free for the edges.
.param vstart=0.3
Vhold hold 0 DC {vstart} AC 1
Rhold hold store 1
.ic v(store)={vstart}
.csparam vsupply={vdd}

* A store move at an edge is some microvolts on 1.5 V, so integrate with Gear at a tight
* reltol. The trapezoidal rule can leave the storage cell's idle source nodes ringing.
.option reltol=1e-5 method=gear

.control
set noaskquit
set num_threads=1
reset
save v(store) v(inner) v(pin) i(vhold) i(vdd)

* cell voltages from 0.3 to 1.46 V in 50 mV steps
let top = 1.46
let count = floor((top - 0.3)/0.05 + 1e-6) + 1
let last = 0.3 + 0.05*(count - 1)
if last < top - 1e-6
  let count = count + 1
end
echo "levels from 0.3 V to $&top V: $&count"

* keep results in the constant plot across analyses
let capacitance = 0
let leak = 0
let droop = 0
let drift = 0
let supply_ua = 0
let error_mv = 0
let forced = 0
let clamped = 0
let level = 0
let side = 0
let k = 0

while k < count
  let level = 0.3 + 0.05*k
  if level > top
    let level = top
  end
  alter vhold dc = $&level
  alter rhold = 1
  alter rforce = 1e15
  alter @von[pwl] = [ 0 0 1 0 ]
  alter @vclamp[pwl] = [ 0 $&vsupply 1 $&vsupply ]

  * take the store capacitance at 1 Hz, pin clamped and free
  op
  ac lin 1 1 1
  let capacitance = abs(imag(i(vhold)))/(2*pi)
  if capacitance < 0.5p or capacitance > 2p
    echo "error: store capacitance $&capacitance F at $&level V"
    quit 1
  end
  destroy all

  * force the pin to vss and to vdd with the line off
  alter rforce = 100
  let side = 0
  while side < 2
    let forced = side*vsupply
    alter vforce dc = $&forced
    op
    let leak = i(vhold)
    let droop = abs(leak)/capacitance*1e3
    let error_mv = (v(inner) - v(store))*1e3
    echo "level $&level V, line off, pin forced to $&forced V: leakage $&leak A"
    echo "droop_mv_s = $&droop"
    echo "forced_error_mv = $&error_mv"
    destroy all
    let side = side + 1
  end

  * clamp against about 2 uA from the radio, the pin pulled to vdd through 1 MOhm
  alter rforce = 1meg
  alter vforce dc = $&vsupply
  op
  let clamped = v(pin)*1e3
  echo "clamp_pin_mv = $&clamped"
  destroy all
  alter rforce = 100

  * A pin forced with the line on is outside the ratings, so its drift is shown, not judged.
  alter @von[pwl] = [ 0 $&vsupply 1 $&vsupply ]
  alter @vclamp[pwl] = [ 0 0 1 0 ]
  let side = 0
  while side < 2
    let forced = side*vsupply
    alter vforce dc = $&forced
    op
    let drift = -i(vhold)/capacitance*1e3
    let supply_ua = -i(vdd)*1e6
    let error_mv = (v(inner) - v(store))*1e3
    echo "level $&level V, line on, pin forced to $&forced V: inner node $&error_mv mV from the store"
    echo "forced_on_drift_mv_s = $&drift"
    echo "forced_on_supply_ua = $&supply_ua"
    destroy all
    let side = side + 1
  end
  let k = k + 1
end

* close the line onto a pin at 0 V at 20 us, open it for a hold at 130 us and close it at 170 us
let edges = vector(3)
let edges[0] = 0.3
let edges[1] = 0.9
let edges[2] = 1.46
let k = 0
while k < 3
  let level = edges[k]
  alterparam vstart = $&level
  reset
  alter rhold = 1e15
  alter rforce = 1e15
  alter @von[pwl] = [ 0 0 20u 0 20.002u $&vsupply 130u $&vsupply 130.002u 0 170u 0 170.002u $&vsupply ]
  alter @vclamp[pwl] = [ 0 $&vsupply 20u $&vsupply 20.002u 0 ]
  tran 10n 185u 0 50n
  let tend = time[length(time) - 1]
  if tend < 184.9u
    echo "error: transient stopped at $&tend s at $&level V"
    quit 1
  end

  * net store move and inner node recovery, 100 us after the closing edge
  meas tran store_before find v(store) at=19u
  meas tran store_after find v(store) at=120u
  meas tran inner_before find v(inner) at=19u
  meas tran inner_after find v(inner) at=120u
  meas tran inner_low min v(inner) from=20u to=40u
  let move_mv = abs(store_after - store_before)*1e3
  let recovery_mv = abs(inner_after - inner_before)*1e3
  echo "line closed onto a pin at 0 V, level $&level V: inner node down to $&inner_low V"
  echo "edge_store_move_mv = $&move_mv"
  echo "edge_recovery_mv = $&recovery_mv"

  * pin settled within 0.1 mV of the inner node
  let miss = abs(v(pin) - inner_after)
  meas tran settled when miss=0.1m fall=last from=20u to=120u
  let settle_us = (settled - 20u)*1e6
  echo "line_settle_us = $&settle_us"

  * largest pin move within 10 us of each hold edge
  meas tran open_before find v(pin) at=129.9u
  meas tran open_high max v(pin) from=130u to=140u
  meas tran open_low min v(pin) from=130u to=140u
  meas tran close_before find v(pin) at=169.9u
  meas tran close_high max v(pin) from=170u to=180u
  meas tran close_low min v(pin) from=170u to=180u
  let kick_open = abs(open_high - open_before)
  if abs(open_low - open_before) > kick_open
    let kick_open = abs(open_low - open_before)
  end
  let kick_close = abs(close_high - close_before)
  if abs(close_low - close_before) > kick_close
    let kick_close = abs(close_low - close_before)
  end
  let kick_open_mv = kick_open*1e3
  let kick_close_mv = kick_close*1e3
  echo "hold edges at $&level V: opening, then closing"
  echo "hold_kick_mv = $&kick_open_mv"
  echo "hold_kick_mv = $&kick_close_mv"
  destroy all
  let k = k + 1
end

* report the run time for the bench guide
rusage totalcputime
.endc
.end
