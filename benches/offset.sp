buffer offset under mismatch
.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/buffer.spice"
.include "$ROOT/spice/buffer_core.spice"
.include "$ROOT/spice/line_switch.spice"

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* one channel's buffer from a held store onto its inner node and the closed line
Xbias vdd 0 iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp bias
Vstore store 0 0.3
Xbuffer vdd 0 store follow nbias pbias ncas pcas buffer
Xline vdd 0 vdd 0 0 follow pin line_switch
Cline pin 0 20p

.control
set noaskquit
set num_threads=1
reset

* print the output less the input at the bottom, middle and top levels
let levels = vector(3)
let levels[0] = 0.3
let levels[1] = 0.9
let levels[2] = 1.46
let k = 0
while k < 3
  let level = levels[k]
  alter vstore dc = $&level
  op
  let error_mv = (v(follow) - v(store))*1000
  echo "offset_mv = $&error_mv"
  echo "offset at $&level V: $&error_mv mV"
  destroy all
  let k = k + 1
end

* report the run time for the bench guide
rusage totalcputime
.endc
.end
