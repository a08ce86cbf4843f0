Storage cell across a supply step
.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/buffer.spice"
.include "$ROOT/spice/buffer_core.spice"
.include "$ROOT/spice/line_switch.spice"
.include "$ROOT/spice/channel.spice"

* step the supply to the other end of the rated range, hold 100 us and return
.param vstart=0.3
.param vother=1.62
Vdd vdd 0 PWL(0 {vdd} 20u {vdd} 40u {vother} 140u {vother} 160u {vdd} 260u {vdd}) AC 0
Iref vdd iref 100n

* bias with the wire loads of its lines in the top
Xbias vdd 0 iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp bias
Cw_nbias nbias 0 15f
Cw_pbias pbias 0 15f
Cw_ncas ncas 0 15f
Cw_pcas pcas 0 15f

* one storage channel, its line switch closed onto the radio's 20 pF line
Xchannel vdd 0 pump_n pump_p nbias pbias ncas pcas inc dec vdd 0 0 store inner pin channel
Cline pin 0 20p

* hold the pump controls low through kit buffers
Xinc 0 0 0 vdd vdd inc sky130_fd_sc_hd__buf_1
Xdec 0 0 0 vdd vdd dec sky130_fd_sc_hd__buf_1

* charge the store, then let it float
* Rhold is 1 POhm in the transient, so the store is free. The ac run lowers it to 1 Ohm and
* reads the current that the supply couples into the held store.
.ic v(store)={vstart}
Vhold held 0 DC {vstart} AC 0
Rhold held store 1e15
.csparam vsupply={vdd}

* The move of a store across a step is some hundred microvolts on 1.6 V. Integrate with
* Gear, as the pump and clamp benches do: the trapezoidal rule can leave the idle source
* nodes ringing.
.option reltol=1e-5 method=gear

.control
set noaskquit
set num_threads=1
save v(store) v(inner)

* choose the far ends, both of them from the typical supply
let ends = vector(2)
let ends[0] = 1.98
let ends[1] = 1.98
let runs = 1
if vsupply > 1.9
  let ends[0] = 1.62
end
if vsupply > 1.7 and vsupply < 1.9
  let ends[0] = 1.62
  let runs = 2
end

let levels = vector(5)
let levels[0] = 0.3
let levels[1] = 0.59
let levels[2] = 0.88
let levels[3] = 1.17
let levels[4] = 1.46

* step at every level
let run = 0
while run < runs
  let other = ends[run]
  let k = 0
  while k < 5
    let level = levels[k]
    alterparam vstart = $&level
    alterparam vother = $&other
    reset
    tran 0.2u 260u 0 0.5u
    let tend = time[length(time) - 1]
    if tend < 259.9u
      echo "error: transient stopped at $&tend s at $&level V"
      quit 1
    end
    let distance = abs(v(inner) - v(store))
    meas tran before find v(store) at=19u
    meas tran away find v(store) at=140u
    meas tran back find v(store) at=260u
    meas tran low_away min v(store) from=20u to=40u
    meas tran high_away max v(store) from=20u to=40u
    meas tran low_back min v(store) from=140u to=160u
    meas tran high_back max v(store) from=140u to=160u
    meas tran sag_away max distance from=20u to=140u
    meas tran sag_back max distance from=140u to=260u
    let move_away = abs(away - before)*1e3
    let move_back = abs(back - away)*1e3
    let edge_away = max(abs(low_away - before), abs(high_away - before))*1e3
    let edge_back = max(abs(low_back - away), abs(high_back - away))*1e3
    let sag_away_mv = sag_away*1e3
    let sag_back_mv = sag_back*1e3
    echo "store at $&level V, supply to $&other V"
    echo "store_move_mv = $&move_away"
    echo "store_edge_mv = $&edge_away"
    echo "read_sag_mv = $&sag_away_mv"
    echo "store at $&level V, supply back from $&other V"
    echo "store_move_mv = $&move_back"
    echo "store_edge_mv = $&edge_back"
    echo "read_sag_mv = $&sag_back_mv"
    destroy all
    let k = k + 1
  end
  let run = run + 1
end

* read the store's capacitance to the supply at 10 kHz, store held
alter rhold = 1
alter vdd acmag = 1
let k = 0
while k < 5
  let level = levels[k]
  alter vhold dc = $&level
  ac lin 1 10k 10k
  let coupling = abs(imag(i(vhold)))/(2*pi*10k)*1e15
  echo "store held at $&level V"
  echo "supply_coupling_ff = $&coupling"
  destroy all
  let k = k + 1
end

rusage totalcputime
.endc
.end
