bias line switch, clamp and edges
.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/buffer.spice"
.include "$ROOT/spice/buffer_core.spice"
.include "$ROOT/spice/line_switch.spice"
.include "$ROOT/spice/channel.spice"

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* place one storage channel with its bias
Xbias vdd 0 iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp bias
Xchannel vdd 0 pump_n pump_p nbias pbias ncas pcas inc dec line_on line_soft line_clamp store inner pin channel
Cline pin 0 20p

* drive the line controls through kit buffers, as the sequencer does
Von on_drive 0 PWL(0 0 1 0)
Vsoft soft_drive 0 PWL(0 0 1 0)
Vclamp clamp_drive 0 PWL(0 {vdd} 1 {vdd})
Xonbuf on_drive 0 0 vdd vdd line_on sky130_fd_sc_hd__buf_1
Xsoftbuf soft_drive 0 0 vdd vdd line_soft sky130_fd_sc_hd__buf_1
Xclampbuf clamp_drive 0 0 vdd vdd line_clamp sky130_fd_sc_hd__buf_1

* the radio forcing the pin through 100 Ohm, or letting it go
* Rforce sets the operating points, and Sforce grounds the pin during a transient.
Vforce force 0 0
Rforce force pin 1e15
Vgrab grab 0 0
Sforce pin force grab 0 radio_short
.model radio_short sw vt={vdd/2} vh=0.1 ron=100 roff=1e15

* hold the pump controls low through kit buffers
Vinc inc_drive 0 0
Vdec dec_drive 0 0
Xinc inc_drive 0 0 vdd vdd inc sky130_fd_sc_hd__buf_1
Xdec dec_drive 0 0 vdd vdd dec sky130_fd_sc_hd__buf_1

* The store is held by an ideal source for the operating points, whose current is
* the net leakage into the store, and is set free for the edges.
.param vstart=0.3
.param switch_on=0
.param fine_steps=0
Vhold hold 0 DC {vstart} AC 1
Rhold hold store 1
.ic v(store)={vstart}
.csparam vsupply={vdd}
.csparam switching={switch_on}
.csparam fine={fine_steps}

* A store move at an edge is some microvolts on 1.5 V, so integrate with Gear at a tight
* reltol. The trapezoidal rule can leave the storage cell's idle source nodes ringing.
.option reltol=1e-5 method=gear

.control
set noaskquit
set num_threads=1
reset
save v(store) v(inner) v(pin) i(vhold) i(vdd) v(xchannel.xbuffer.xcore.gate_n)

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

if switching = 0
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
end

* ground the pin 3 us after the line opens, and read the store and the supply
* The line opens at 5 us, as a falling line_en does within three clocks, the radio grounds
* its line at 8 us, and the store is free, so its drift is its slope from 20 to 120 us.
if switching = 0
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
    alter @von[pwl] = [ 0 $&vsupply 5u $&vsupply 5.002u 0 ]
    alter @vsoft[pwl] = [ 0 0 1 0 ]
    alter @vclamp[pwl] = [ 0 0 5u 0 5.002u $&vsupply ]
    alter @vgrab[pwl] = [ 0 0 8u 0 8.002u $&vsupply ]
    tran 10n 120u 0 200n
    let tend = time[length(time) - 1]
    if tend < 119.9u
      echo "error: transient stopped at $&tend s at $&level V"
      quit 1
    end
    meas tran opened_store_start find v(store) at=20u
    meas tran opened_store_end find v(store) at=120u
    meas tran opened_supply find i(vdd) at=13u
    let drift = abs(opened_store_end - opened_store_start)/100u*1e3
    let supply_ua = -opened_supply*1e6
    echo "level $&level V, line opened at 5 us, pin grounded at 8 us"
    echo "droop_mv_s = $&drift"
    echo "opened_supply_ua = $&supply_ua"
    destroy all
    let k = k + 1
  end
end

* bring the line up onto a pin at 0 V, then hold it
* The soft path follows the sequencer's frame. It closes at 20 us, opens for the cell's
* own measuring slot from 123 to 169 us, and hands over to the switch at 220 us. A hold
* opens the line at 250 us and closes it at 290 us.
if switching = 1
  let count = 6
  let edges = vector(24)
  let edges[0] = 0.3
  let edges[1] = 0.6
  let edges[2] = 0.9
  let edges[3] = 1.2
  let edges[4] = 1.35
  let edges[5] = 1.46
  if fine = 1 and vsupply < 1.7
    let count = 24
    let k = 0
    while k < count
      let edges[k] = 0.3 + 0.05*k
      if edges[k] > 1.46
        let edges[k] = 1.46
      end
      let k = k + 1
    end
  end
  echo "switch-on at $&count cell voltages"
  let k = 0
  while k < count
    let level = edges[k]
    alterparam vstart = $&level
    reset
    alter rhold = 1e15
    alter rforce = 1e15
    alter @von[pwl] = [ 0 0 220u 0 220.002u $&vsupply 250u $&vsupply 250.002u 0 290u 0 290.002u $&vsupply ]
    alter @vsoft[pwl] = [ 0 0 20u 0 20.002u $&vsupply 123u $&vsupply 123.002u 0 169u 0 169.002u $&vsupply 220u $&vsupply 220.002u 0 ]
    alter @vclamp[pwl] = [ 0 $&vsupply 20u $&vsupply 20.002u 0 ]
    alter @vgrab[pwl] = [ 0 0 1 0 ]
    tran 10n 305u 0 200n
    let tend = time[length(time) - 1]
    if tend < 304.9u
      echo "error: transient stopped at $&tend s at $&level V"
      quit 1
    end

    * overshoot, charge and lowest buffer node of the switch-on, up to the hold
    meas tran pin_final find v(pin) at=249u
    meas tran pin_high max v(pin) from=20u to=249u
    meas tran quiescent avg i(vdd) from=15u to=19.9u
    let extra = quiescent - i(vdd)
    meas tran switch_on_charge integ extra from=19.9u to=249u
    meas tran gate_n_low min v(xchannel.xbuffer.xcore.gate_n) from=20u to=249u
    meas tran inner_low min v(inner) from=20u to=249u
    let overshoot_mv = (pin_high - pin_final)*1e3
    let charge_nc = switch_on_charge*1e9
    let low_v = gate_n_low
    if inner_low < low_v
      let low_v = inner_low
    end
    echo "line brought up onto a pin at 0 V, level $&level V: gate_n down to $&gate_n_low V, inner node to $&inner_low V"
    echo "line_on_overshoot_mv = $&overshoot_mv"
    echo "line_on_charge_nc = $&charge_nc"
    echo "line_on_low_v = $&low_v"

    * pin within 1 mV of its final value for good
    let miss = abs(v(pin) - pin_final)
    meas tran settled when miss=1m fall=last from=20u to=249u
    let settle_us = (settled - 20u)*1e6
    echo "line_on_settle_us = $&settle_us"

    * net store move and inner node recovery at the switch-on
    meas tran store_before find v(store) at=19u
    meas tran store_after find v(store) at=249u
    meas tran inner_before find v(inner) at=19u
    meas tran inner_after find v(inner) at=249u
    let move_mv = abs(store_after - store_before)*1e3
    let recovery_mv = abs(inner_after - inner_before)*1e3
    echo "edge_store_move_mv = $&move_mv"
    echo "edge_recovery_mv = $&recovery_mv"

    * largest pin move within 10 us of each hold edge
    meas tran open_before find v(pin) at=249.9u
    meas tran open_high max v(pin) from=250u to=260u
    meas tran open_low min v(pin) from=250u to=260u
    meas tran close_before find v(pin) at=289.9u
    meas tran close_high max v(pin) from=290u to=300u
    meas tran close_low min v(pin) from=290u to=300u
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

    * keep the switch-on waveform at 1.2 V for the datasheet
    if count = 6 and k = 3
      set wr_singlescale
      set wr_vecnames
      let pin_v = v(pin)
      let inner_v = v(inner)
      let gate_n_v = v(xchannel.xbuffer.xcore.gate_n)
      let supply_a = -i(vdd)
      wrdata switch_on.txt pin_v inner_v gate_n_v supply_a
    end
    destroy all
    let k = k + 1
  end

  * close the switch straight onto the pin at 1.2 V, without the soft path, for the datasheet
  if count = 6
    alterparam vstart = 1.2
    reset
    alter rhold = 1e15
    alter rforce = 1e15
    alter @von[pwl] = [ 0 0 20u 0 20.002u $&vsupply ]
    alter @vsoft[pwl] = [ 0 0 1 0 ]
    alter @vclamp[pwl] = [ 0 $&vsupply 20u $&vsupply 20.002u 0 ]
    tran 10n 249u 0 200n
    meas tran direct_final find v(pin) at=249u
    meas tran direct_high max v(pin) from=20u to=249u
    meas tran direct_quiescent avg i(vdd) from=15u to=19.9u
    let direct_extra = direct_quiescent - i(vdd)
    meas tran direct_charge integ direct_extra from=19.9u to=249u
    meas tran direct_gate_n_low min v(xchannel.xbuffer.xcore.gate_n) from=20u to=249u
    let direct_overshoot_mv = (direct_high - direct_final)*1e3
    let direct_charge_nc = direct_charge*1e9
    echo "switch closed straight onto a pin at 0 V at 1.2 V, for comparison"
    echo "direct_on_overshoot_mv = $&direct_overshoot_mv"
    echo "direct_on_charge_nc = $&direct_charge_nc"
    echo "direct_on_low_v = $&direct_gate_n_low"
    set wr_singlescale
    set wr_vecnames
    let pin_v = v(pin)
    let inner_v = v(inner)
    let gate_n_v = v(xchannel.xbuffer.xcore.gate_n)
    let supply_a = -i(vdd)
    wrdata direct_on.txt pin_v inner_v gate_n_v supply_a
    destroy all

    * bring the line up at the lowest level from a pin that the radio held at vdd
    * The radio drives the pin high through 100 Ohm against the clamp and lets it go
    * 10 ns before the soft path closes, the worst case for the soft path's pull-down.
    alterparam vstart = 0.3
    reset
    alter rhold = 1e15
    alter rforce = 1e15
    alter vforce dc = $&vsupply
    alter @von[pwl] = [ 0 0 220u 0 220.002u $&vsupply ]
    alter @vsoft[pwl] = [ 0 0 20u 0 20.002u $&vsupply 123u $&vsupply 123.002u 0 169u 0 169.002u $&vsupply 220u $&vsupply 220.002u 0 ]
    alter @vclamp[pwl] = [ 0 $&vsupply 20u $&vsupply 20.002u 0 ]
    alter @vgrab[pwl] = [ 0 $&vsupply 19.99u $&vsupply 19.992u 0 ]
    tran 10n 249u 0 200n
    meas tran high_released find v(pin) at=19.99u
    meas tran high_final find v(pin) at=249u
    meas tran high_low min v(pin) from=20u to=249u
    let high_undershoot_mv = (high_final - high_low)*1e3
    echo "line brought up at 0.3 V from a pin held at $&high_released V"
    echo "from_vdd_undershoot_mv = $&high_undershoot_mv"
    destroy all
    alter vforce dc = 0
  end
end

* report the run time for the bench guide
rusage totalcputime
.endc
.end
