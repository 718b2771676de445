taphase cal bench: SAR trim on the transistors
.include spice/taphase_core.spice
.include spice/taphase.spice
.include benches/fixture.spice

* enable at 100 ns, code 0 until the first trial
ven en_drive 0 pwl(0 0 99.5n 0 100.5n {vdd})
vcode6 code_drive6 0 0
vcode5 code_drive5 0 0
vcode4 code_drive4 0 0
vcode3 code_drive3 0 0
vcode2 code_drive2 0 0
vcode1 code_drive1 0 0
vcode0 code_drive0 0 0

.control
save clk_osc vdd i(vsupply)
let target = 20e6
let settle = 300e-9
let first_settle = 1.0e-6
let cycles = 8

* Each window sets a code, runs on to its end, then times eight clk_osc cycles after the settling
* time. A code measured once is not measured again. A window whose clock stops ends the run with an
* error, so a dead ring prints no figure.
let freq_at = vector(128)*0
let supply_at = vector(128)*0
let bit = 6
let code = 0
let phase = 0
let window = 0
let dead = 0
stop when time > 1e-9
* 0.2 ns steps: the code step is the difference of two 8-cycle frequency readings, and at 0.5 ns
* it read 1.053% at ff_hot where 0.2 ns reads 0.962% (same code, 21)
tran 0.2n 20u
let vsup = v(vdd)[0]

while phase < 4
  if phase = 0
    let test = code + 2^bit
  end
  if phase = 1
    let test = code
  end
  if phase = 2
    let test = code + 1
    if code = 127
      let test = 126
    end
  end
  if phase = 3
    let test = code - 1
    if code = 0
      let test = 1
    end
  end

  if freq_at[$&test] > 0
    let phase = phase + 1
  else
    let level6 = vsup*(floor(test/64) - 2*floor(test/128))
    let level5 = vsup*(floor(test/32) - 2*floor(test/64))
    let level4 = vsup*(floor(test/16) - 2*floor(test/32))
    let level3 = vsup*(floor(test/8) - 2*floor(test/16))
    let level2 = vsup*(floor(test/4) - 2*floor(test/8))
    let level1 = vsup*(floor(test/2) - 2*floor(test/4))
    let level0 = vsup*(test - 2*floor(test/2))
    alter vcode6 dc = $&level6
    alter vcode5 dc = $&level5
    alter vcode4 dc = $&level4
    alter vcode3 dc = $&level3
    alter vcode2 dc = $&level2
    alter vcode1 dc = $&level1
    alter vcode0 dc = $&level0
    let t_start = time[length(time)-1]
    let t_measure = t_start + settle
    if window = 0
      let t_measure = t_start + first_settle
    end
    let t_end = t_measure + (cycles + 1)/(0.7*target)
    delete all
    stop when time > $&t_end
    resume

    let clk_fraction = v(clk_osc)/v(vdd)
    let edge_first = 0
    let edge_last = 0
    meas tran edge_first when clk_fraction=0.5 rise=1 td=$&t_measure
    meas tran edge_last when clk_fraction=0.5 rise=9 td=$&t_measure
    if edge_last <= edge_first
      echo "cal: no clock in window $&window at code $&test"
      let dead = 1
      break
    end
    let freq = cycles/(edge_last - edge_first)
    meas tran supply_mean avg i(vsupply) from=$&edge_first to=$&edge_last
    let freq_at[$&test] = freq
    let supply_at[$&test] = supply_mean
    echo "cal: window $&window code $&test f $&freq"
    let window = window + 1

    if phase = 0
      if freq <= target
        let code = test
      end
      if bit = 0
        let phase = 1
      else
        let bit = bit - 1
      end
    else
      let phase = phase + 1
    end
  end
end

if dead = 0
  let chosen = code
  let up = code + 1
  let down = code - 1
  if code = 0
    let down = 1
  end
  if code = 127
    let up = 126
  end
  if abs(freq_at[$&up] - target) < abs(freq_at[$&code] - target)
    let chosen = up
  end
  let f_chosen = freq_at[$&chosen]
  let tran_err_pct = 100*abs(f_chosen - target)/target
  let step_up = abs(freq_at[$&up] - freq_at[$&code])/freq_at[$&code]
  let step_down = abs(freq_at[$&code] - freq_at[$&down])/freq_at[$&code]
  let dac_step_pct = 100*step_up
  if step_down > step_up
    let dac_step_pct = 100*step_down
  end
  let power_mw = 1e3*vsup*supply_at[$&chosen]
  let cal_code = chosen
  let f_cal_mhz = f_chosen/1e6
  print cal_code f_cal_mhz tran_err_pct dac_step_pct power_mw
end
.endc
.end
