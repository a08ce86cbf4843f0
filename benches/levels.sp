Levels of the shared quantizer

.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/ramp.spice"
.include "$ROOT/spice/mux.spice"
.include "$ROOT/spice/park.spice"

* clock and slot timing
.param tclk=1u
.param tramp={5*tclk}
.param trelease={tclk}
* Tighten reltol because the comparator edge otherwise moves with the time step by up to 10 ns.
* The level runs limit the step to 200 ns, which moved no level by more than 0.15 mV at tt.
* KLU is left out, because its operating point failed at one fs level and left the bias off.
.option reltol=1e-4
.csparam tclk_c={tclk}
.csparam tramp_c={tramp}
.csparam trelease_c={trelease}
.csparam half={vdd/2}
.csparam vdd_c={vdd}
* A whole-circuit bench sets search_only to stop after the trim and the free ramp.
.csparam search_only=0
* The fixed-trim entry trims at 1.8 V and 27 C, as a part is trimmed once, and measures the
* 32 levels at the corner's own supply and temperature with that code.
.param fixed_trim=0
.csparam fixed={fixed_trim}
* A design-time run of the fixed-trim entry moves the reference by this fraction after the trim.
.param iref_error=0
.csparam iref_error_c={iref_error}
* A design-time run sets fine_chgtol to integrate the comparator's edge at chgtol 1e-16, for
* the figures that compare levels across runs at different supplies and temperatures.
.param fine_chgtol=0
.csparam fine_c={fine_chgtol}

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias vdd 0 iref nbias pbias ncas pcas pump_n pump_p nbias_cmp pbias_cmp bias

* bench clock through 1 kOhm and a kit buffer
* Every run replaces it by one rising edge, because each clock edge costs some tens of time
* points and the clock drives nothing. A free ramp takes its later edges one period apart.
Vclk clk_src 0 PULSE(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
Rclk clk_src clk_in 1k
Xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1

* ramp reset, high until the rising edge of slot clock 5
Vrst rst_src 0 PULSE({vdd} 0 {tramp} 2n 2n 1 2)
Xrst rst_src 0 0 vdd vdd ramp_reset sky130_fd_sc_hd__buf_1

* static trim pins, set by the search below
Vtrim6 trim6 0 0
Vtrim5 trim5 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* one-hot selects, sel0 asserted at slot clock 1
Vsel sel_src 0 PULSE(0 {vdd} {trelease} 2n 2n 1 2)
Xsel0 sel_src 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_1
Xsel1 0 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_1
Xsel2 0 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_1
Xsel3 0 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_1

* cell voltages through 10 kOhm, only in0 is measured
Vlevel level_src 0 0
Rin0 level_src in0 10k
Vother1 other1 0 0.3
Rin1 other1 in1 10k
Vother2 other2 0 0.9
Rin2 other2 in2 10k
Vother3 other3 0 1.4
Rin3 other3 in3 10k

* quantizer under test
Xramp vdd 0 iref ramp_reset trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp ramp
Xmux vdd 0 in0 in1 in2 in3 sel0 sel1 sel2 sel3 cell mux
* the park holds the comparator input at vss between selects, as in the memory
* Without it that node floats before sel0 rises, set by femtoamp leakages at gmin 1e-15, and
* the operating point of a level transient near the top failed at fs (gmin and source stepping).
Xpark vdd 0 sel0 sel1 sel2 sel3 cell park
Xcmp vdd 0 ramp cell nbias_cmp pbias_cmp out comparator

* comparator load, a kit buffer and the sequencer input
Xload out 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_1
Ccmp cmp 0 2f

.control
set noaskquit

* Hold the run to one thread and rebuild the circuit under that setting. With the default
* thread pool a run at tt took 116 s of CPU for 59 s of wall time.
set num_threads=1
reset
save v(clk) v(ramp) v(cmp)
let k = vector(32)
let lv = vector(32)
let level = vector(32)
let delay = vector(32)
let i = 0
let vin = 0
let rises = 0
let tedge = 0
let tstop = 0
let code = 0
let rest = 0
let bit = 0
let bitv = 0
let level24 = 0
let target = 0.0375
let untrimmed = 64
let found = 0
let best = 0
let slope4 = 0
let kc = 0
let yc = 0
let repeat = 0
let m = 0
let supply = vdd_c
let corner_supply = vdd_c
let corner_temp = $temp
let level31_trim = 0
let level31_first = 0
let reference = 100e-9
let first_edge = 13*tclk_c

if fine_c > 0
  option chgtol=1e-16
  echo "levels: chgtol 1e-16"
end

* move to the production trim's supply and temperature
if fixed > 0
  let supply = 1.8
  option temp=27
  alter vdd dc = $&supply
  alter @vrst[pulse] = [ $&supply 0 $&tramp_c 2n 2n 1 2 ]
  alter @vsel[pulse] = [ 0 $&supply $&trelease_c 2n 2n 1 2 ]
  let half = supply/2
  echo "levels: trimming at 1.8 V and 27 C for the corner's $&corner_supply V and $&corner_temp C"
end

* Park the cell above reach so that the comparator stays low on free ramps.
alter vlevel dc = $&supply
let tstop = tramp_c + 40*tclk_c

* search the trim on free ramps
* The first ramp runs untrimmed (code 64), for the production trim that reads level 24.
* Each next code follows from the last spacing by the ladder's law, spacing in proportion
* to 128 + code. A secant went astray where mismatch made the major carry step backwards.
let tried = vector(4)
let spacings = vector(4)
let n = 0
let code = untrimmed
while n < 4
  let tried[n] = code
  let repeat = -1
  let m = 0
  while m < n
    if tried[m] = code
      let repeat = m
    end
    let m = m + 1
  end
  if repeat >= 0
    let spacings[n] = spacings[repeat]
  else
    let rest = code
    let bit = 0
    while bit < 7
      let bitv = (rest - 2*floor(rest/2))*supply
      let rest = floor(rest/2)
      alter vtrim$&bit dc = $&bitv
      let bit = bit + 1
    end
    alter @vclk[pulse] = [ 0 $&supply $&first_edge 2n 2n 1 2 ]
    tran 200n $&tstop
    let e8 = -1
    meas tran e8 when v(clk)=half rise=1
    if e8 < 0
      echo "levels: clock edge missing in the trim search"
      quit 1
    end
    let e32 = e8 + 24*tclk_c
    let e39 = e8 + 31*tclk_c
    meas tran v8 find v(ramp) at=$&e8
    meas tran v32 find v(ramp) at=$&e32
    meas tran v39 find v(ramp) at=$&e39
    let spacings[n] = (v39 - v8)/31
    let smv = spacings[n]*1000
    echo "levels: trim code $&code, level spacing $&smv mV"
    if n = 0 & fixed = 0
      let level24 = v32*1000
      echo "level24_untrimmed_mv = $&level24"
      echo "delta_untrimmed_mv = $&smv"
    end
    setplot const
    destroy all
  end
  let code = floor((128 + tried[n])*target/spacings[n] - 128 + 0.5)
  if code < 0
    let code = 0
  end
  if code > 127
    let code = 127
  end
  let n = n + 1
end

* keep the code that came closest
let found = tried[0]
let best = abs(spacings[0] - target)
let n = 1
while n < 4
  if abs(spacings[n] - target) < best
    let found = tried[n]
    let best = abs(spacings[n] - target)
  end
  let n = n + 1
end
* measure four levels at the code found, correct the code once from their
* slope, check the corrected code on the same four levels, then measure all
* 32 levels at the code whose four levels came closer
* The comparator delay changes along the level range, so the stable levels can
* be spaced up to 1% apart from the free ramp's clock-edge voltages.
let checks = vector(4)
let checks[1] = 10
let checks[2] = 21
let checks[3] = 31
let phase = 0
let count = 0
let j = 0
let idx = 0

* keep the free ramps and check levels of the first two phases by code
* The last phase repeats one of those codes at the same supply unless the trim is kept for
* another supply, and its free ramp and check levels are then the same runs.
let ramp_codes = vector(2)
let ramp_codes[0] = -1
let ramp_codes[1] = -1
let ramp_tops = vector(2)
let lv_a = vector(32)
let lv_b = vector(32)
let level_a = vector(32)
let level_b = vector(32)
let delay_a = vector(32)
let delay_b = vector(32)
let reuse = -1
let reused = 0
let top = vector(2)
let vtop = 0
while phase < 3
  setplot const

  * keep the code and move to the corner's own supply and temperature
  if phase = 2 & fixed > 0
    let supply = corner_supply
    option temp=$&corner_temp
    alter vdd dc = $&supply
    alter @vrst[pulse] = [ $&supply 0 $&tramp_c 2n 2n 1 2 ]
    alter @vsel[pulse] = [ 0 $&supply $&trelease_c 2n 2n 1 2 ]
    let half = supply/2
    let reference = 100e-9*(1 + iref_error_c)
    alter iref dc = $&reference
    echo "levels: trim code $&found kept for $&supply V and $&corner_temp C, reference $&reference A"
  end
  let rest = found
  let bit = 0
  while bit < 7
    let bitv = (rest - 2*floor(rest/2))*supply
    let rest = floor(rest/2)
    alter vtrim$&bit dc = $&bitv
    let bit = bit + 1
  end

  * find a free ramp of the same code that an earlier phase ran
  let reuse = -1
  if phase = 2 & fixed = 0
    if ramp_codes[0] = found
      let reuse = 0
    end
    if ramp_codes[1] = found
      let reuse = 1
    end
  end

  * run the free ramp at the trim with the cell above reach
  if reuse < 0
    alter vlevel dc = $&supply
    alter @vclk[pulse] = [ 0 $&supply $&first_edge 2n 2n 1 2 ]
    let tstop = tramp_c + 40*tclk_c
    tran 100n $&tstop
    let edge0 = -1
    meas tran edge0 when v(clk)=half rise=1
    if edge0 < 0
      echo "levels: clock edge of level 0 not found"
      quit 1
    end
    let i = 0
    while i < 32
      let edge = edge0 + i*tclk_c
      let vk = -1
      meas tran vk find v(ramp) at=$&edge
      let lv[i] = vk
      let i = i + 1
    end
    let tlast = edge + 0.5*tclk_c
    meas tran vtop find v(ramp) at=$&tlast
    let top[0] = vtop
    setplot const
    let vtop = top[0]
    if phase < 2
      let ramp_codes[phase] = found
      let ramp_tops[phase] = vtop
      if phase = 0
        let lv_a = lv
      else
        let lv_b = lv
      end
    end
  else
    echo "levels: free ramp at trim code $&found taken from phase $&reuse"
    setplot const
    if reuse = 0
      let lv = lv_a
    else
      let lv = lv_b
    end
    let vtop = ramp_tops[reuse]
  end
  let half_step = (lv[31] - lv[0])/62
  let reach = (vtop - lv[31])*1000
  if reach < 0.9*half_step*1000
    echo "levels: ramp stops short of level 31 at trim code $&found"
    quit 1
  end

  * report the final code and its free ramp, where a whole-circuit bench stops
  let count = 4
  if phase = 2
    if fixed > 0
      echo "fixed_trim_code = $&found"
      echo "ramp_reach_fixed_mv = $&reach"
    else
      echo "trim_code = $&found"
      echo "ramp_top_v = $&vtop"
      echo "ramp_reach_mv = $&reach"
    end
    let i = 0
    while i < 32
      let vkmv = lv[i]*1000
      echo "levels: free ramp level $&i at $&vkmv mV"
      let i = i + 1
    end
    if search_only > 0
      rusage totalcputime
      quit 0
    end
    let count = 32
  end

  * run one ramp for each level
  let j = 0
  while j < count
    setplot const
    let idx = j
    if phase < 2
      let idx = checks[j]
    end
    let vin = lv[idx]
    * take a check level that an earlier phase measured at this code
    let reused = 0
    if reuse >= 0
      if idx = checks[0] | idx = checks[1] | idx = checks[2] | idx = checks[3]
        let reused = 1
        if reuse = 0
          let level[idx] = level_a[idx]
          let delay[idx] = delay_a[idx]
        else
          let level[idx] = level_b[idx]
          let delay[idx] = delay_b[idx]
        end
      end
    end
    if reused = 0
      let tedge = (13 + idx)*tclk_c
      let tstop = tramp_c + (9 + idx)*tclk_c
      alter vlevel dc = $&vin
      alter @vclk[pulse] = [ 0 $&supply $&tedge 2n 2n 1 2 ]
      tran 200n $&tstop
      let edge = -1
      let tcmp = -1
      let tcross = -1
      meas tran edge when v(clk)=half rise=1
      * Read the comparator from the ramp's release on, as the sequencer does. The select
      * moves the parked input by the cell's voltage within nanoseconds, which can lift the
      * output for a moment 4 us before the ramp starts.
      let vrelease = -1
      meas tran vrelease find v(cmp) at=$&tramp_c
      if vrelease > half
        echo "levels: comparator high at the ramp's release at level $&idx"
        quit 1
      end
      meas tran tcmp when v(cmp)=half rise=1 td=$&tramp_c
      meas tran tcross when v(ramp)=$&vin rise=1
      if edge < 0
        echo "levels: clock edge missing at level $&idx"
        quit 1
      end
      if tcmp < 0
        echo "levels: comparator never tripped at level $&idx"
        quit 1
      end
      if tcross < 0
        echo "levels: ramp never reached level $&idx"
        quit 1
      end
      if abs(tcmp - edge) > 3*tclk_c
        echo "levels: comparator edge at level $&idx lies more than three clocks from its clock edge"
        quit 1
      end
      let vedge = -1
      let vcmp = -1
      meas tran vedge find v(ramp) at=$&edge
      meas tran vcmp find v(ramp) at=$&tcmp
      let level[idx] = vedge - (vcmp - vin)
      let delay[idx] = (tcmp - tcross)*1e9
    end
    let lmv = level[idx]*1000
    let dns = delay[idx]
    if phase = 2
      echo "levels: level $&idx at $&lmv mV, delay $&dns ns"
    end
    setplot const
    let j = j + 1
  end

  * keep this phase's check levels
  setplot const
  if phase = 0
    let level_a = level
    let delay_a = delay
  end
  if phase = 1
    let level_b = level
    let delay_b = delay
  end

  * correct the code from the slope of the four levels, and keep the better of the two codes
  if phase < 2
    let kc = checks - mean(checks)
    let yc = vector(4)
    let j = 0
    while j < 4
      let idx = checks[j]
      let yc[j] = level[idx]
      let j = j + 1
    end
    let slope4 = mean(kc*(yc - mean(yc)))/mean(kc*kc)
    let smv = slope4*1000
    if phase = 0
      let code = floor((128 + found)*target/slope4 - 128 + 0.5)
      if code < 0
        let code = 0
      end
      if code > 127
        let code = 127
      end
      echo "levels: four levels at trim code $&found give $&smv mV a level, code $&code"
      let first_code = found
      let first_slope = slope4
      let level31_first = level[31]
      let level31_trim = level31_first
      let found = code
      if code = first_code
        let phase = 1
      end
    else
      echo "levels: four levels at trim code $&found give $&smv mV a level"
      let level31_trim = level[31]
      if abs(first_slope - target) < abs(slope4 - target)
        let found = first_code
        let level31_trim = level31_first
      end
    end
  end
  let phase = phase + 1
end

* fit a line and report the largest distance from it
let n = 32
let sx = n*mean(k)
let sy = n*mean(level)
let sxx = n*mean(k*k)
let sxy = n*mean(k*level)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let offset = (sy - slope*sx)/n
let residual = level - offset - slope*k
let inl = vecmax(abs(residual))*1000
let spread = vecmax(delay) - vecmin(delay)
let dmax = vecmax(delay)
let step = slope*1000
let first = level[0]*1000
if fixed > 0
  let shift = (level[31] - level31_trim)*1000
  echo "delta_fixed_mv = $&step"
  echo "inl_fixed_mv = $&inl"
  echo "level31_shift_mv = $&shift"
  echo "level0_fixed_mv = $&first"
else
  echo "delta_mv = $&step"
  echo "level0_mv = $&first"
  echo "delay_ns = $&dmax"
  echo "delay_spread_ns = $&spread"
  echo "inl_mv = $&inl"
end

* report the run time for the bench guide
rusage totalcputime
.endc
.end
