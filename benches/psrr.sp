Buffer supply rejection
.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/buffer.spice"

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

rusage totalcputime
.endc
.end
