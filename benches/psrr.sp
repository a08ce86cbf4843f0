Buffer supply rejection
.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/buffer.spice"
.include "$ROOT/spice/buffer_core.spice"
.include "$ROOT/spice/line_switch.spice"

* supply with the test signal, and reference
Vdd vdd 0 DC {vdd} AC 1
Iref vdd iref 100n

* bias with the wire loads of its lines in the top
Xbias vdd 0 iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp bias
Cw_nbias nbias 0 15f
Cw_pbias pbias 0 15f
Cw_ncas ncas 0 15f
Cw_pcas pcas 0 15f

* buffer with its input held and its output on the inner node, line on or off
Vin in 0 0.9
Xbuffer vdd 0 in out nbias pbias ncas pcas buffer
Cinner out 0 0.35p
Cline out 0 20p

* line switch in hold onto a pin with the line's 20 pF to vss
* The hold sweeps move part of that load to vdd. The inductor rests the pin at the level
* that the line left on it, and at 10 Hz it is some 600 TOhm against the pin's 800 MOhm.
Xline vdd 0 0 0 0 out pin line_switch
Cpin_vss pin 0 20p
Cpin_vdd pin vdd 0
Lrest out pin 1e13

.control
set noaskquit
set num_threads=1

* take the offset at the ends and the middle of the range
foreach level 0.3 0.9 1.46
  alter vin dc = $level
  op
  let offset = (v(out) - v(in))*1e3
  echo "output at $level V: offset_mv = $&offset"
  destroy all
end

* sweep the supply at three outputs, line on and off
* Every plot is kept, so that the curves can be written as one table at the end.
foreach line 20p 0
  alter cline c = $line
  foreach level 0.3 0.9 1.4
    alter vin dc = $level
    ac dec 10 10 1meg
    * rejection in dB, positive: 20 dB is an output that follows the supply by 10%
    let rejection_db = -db(v(out))
    let worst = vecmin(rejection_db)
    let worst_hz = 0
    let index = 0
    while index < length(frequency)
      if rejection_db[index] <= worst
        let worst_hz = real(frequency[index])
      end
      let index = index + 1
    end
    echo "output $level V, line $line F: least rejection at $&worst_hz Hz"
    echo "psrr_db = $&worst"
  end
end

* write the rejection curves in dB for the datasheet
let line_0v3 = ac1.rejection_db
let line_0v9 = ac2.rejection_db
let line_1v4 = ac3.rejection_db
let open_0v3 = ac4.rejection_db
let open_0v9 = ac5.rejection_db
let open_1v4 = ac6.rejection_db
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt line_0v3 line_0v9 line_1v4 open_0v3 open_0v9 open_1v4

* sweep the supply with the line in hold, half of the pin's load to vdd
alter cline c = 0
alter cpin_vss c = 10p
alter cpin_vdd c = 10p
foreach level 0.3 0.9 1.4
  alter vin dc = $level
  ac dec 10 10 1meg
  let ripple_db = db(v(pin))
  let worst = vecmax(ripple_db)
  let worst_hz = 0
  let index = 0
  while index < length(frequency)
    if ripple_db[index] >= worst
      let worst_hz = real(frequency[index])
    end
    let index = index + 1
  end
  echo "output $level V, line in hold, half its load to vdd: largest ripple at $&worst_hz Hz"
  echo "hold_ripple_db = $&worst"
end

* write the pin's ripple in hold in dB of the supply
let hold_0v3 = ac7.ripple_db
let hold_0v9 = ac8.ripple_db
let hold_1v4 = ac9.ripple_db
wrdata hold_curve.txt hold_0v3 hold_0v9 hold_1v4

* find the share of the pin's load to vdd that puts a tenth of the supply on the pin
* The ripple grows almost in proportion to the share, so a secant search needs only a few
* sweeps. Its state lives in variables, which hold six digits, because each sweep's plot
* is destroyed with the vectors made in it.
foreach level 0.3 0.9 1.4
  alter vin dc = $level
  set share = 0
  set last_share = 0
  set last_excess = 0
  set sweeps = 0
  repeat 10
    let to_vdd = 20p*$share
    let to_vss = 20p*(1 - $share)
    alter cpin_vdd c = $&to_vdd
    alter cpin_vss c = $&to_vss
    ac dec 10 10 1meg
    let excess = vecmax(mag(v(pin))) - 0.1
    set excess = "$&excess"
    destroy
    let sweeps = $sweeps + 1
    set sweeps = "$&sweeps"
    if abs($excess) < 1e-6
      break
    end
    if $sweeps = 1
      let next = 0.5
    else
      let next = $share - $excess*($share - $last_share)/($excess - $last_excess)
    end
    set last_share = $share
    set last_excess = $excess
    set share = "$&next"
  end
  if abs($excess) >= 1e-6
    echo "error: no share found at $level V after $sweeps sweeps"
    quit 1
  end
  let share_pct = $share*100
  echo "output $level V, line in hold: a tenth of the supply on the pin after $sweeps sweeps"
  echo "hold_vdd_share_pct = $&share_pct"
end

rusage totalcputime
.endc
.end
