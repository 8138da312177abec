v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lab_pin.sym} 460 -60 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 460 -20 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 740 -60 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 740 -20 0 1 {name=l4 lab=outn}
C {lab_pin.sym} 460 40 0 0 {name=l5 lab=mode}
C {lab_pin.sym} 460 80 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 600 -120 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 600 120 0 1 {name=l8 lab=0}
C {frontend.sym} 600 0 0 0 {name=x1}
C {vsource.sym} -200 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -200 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -200 30 0 1 {name=l10 lab=0}
C {vsource.sym} -350 0 0 0 {name=Vreference value="\{vdd\}"}
C {lab_pin.sym} -350 -30 0 1 {name=l11 lab=reference}
C {lab_pin.sym} -350 30 0 1 {name=l12 lab=0}
C {isource.sym} -50 0 0 0 {name=Iref value="\{iref\}"}
C {lab_pin.sym} -50 -30 0 1 {name=l13 lab=reference}
C {lab_pin.sym} -50 30 0 1 {name=l14 lab=iref}
C {vsource.sym} 100 0 0 0 {name=Vmode value="pulse(0 0 10n 100p 100p 1 2)"}
C {lab_pin.sym} 100 -30 0 1 {name=l15 lab=mode}
C {lab_pin.sym} 100 30 0 1 {name=l16 lab=0}
C {isource.sym} 200 -200 0 0 {name=Iin value="10u"}
C {lab_pin.sym} 200 -230 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 200 -170 0 1 {name=l18 lab=inp}
C {capa.sym} 300 -200 0 0 {name=Cs value="\{cs\}"}
C {lab_pin.sym} 300 -230 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 300 -170 0 1 {name=l20 lab=inn}
C {res.sym} 900 -200 0 0 {name=Rload value="1k"}
C {lab_pin.sym} 900 -230 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 900 -170 0 1 {name=l22 lab=outn}
C {isource.sym} 700 -200 0 0 {name=Iinjectp value="pulse(0 20u 10n 100p 100p 1 2)"}
C {lab_pin.sym} 700 -230 0 1 {name=l23 lab=0}
C {lab_pin.sym} 700 -170 0 1 {name=l24 lab=outp}
C {isource.sym} 800 -200 0 0 {name=Iinjectn value="pulse(0 20u 10n 100p 100p 1 2)"}
C {lab_pin.sym} 800 -230 0 1 {name=l25 lab=0}
C {lab_pin.sym} 800 -170 0 1 {name=l26 lab=outn}
C {sky130_fd_pr/corner.sym} -200 200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} -200 -500 0 0 {name=parameters only_toplevel=false value=".param vdd=1.8 iref=10u cs=2p"}
C {code_shown.sym} 1000 -500 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2
let high = @vdd\[dc\]
let resistance = @rload\[resistance\]
let step = 1n
let stop = 3u

* Injection step and edge
let injection = @iinjectp\[pulse\]
let injected = injection\[1\]
let edge = injection\[2\]

* LEVEL OF EACH MODE
* Keep dc off Vmode and the injections, so each .op takes its pulse's first value
alter @iinjectp\[pulse\] = \[ 0 0 $&edge 100p 100p 1 2 \]
alter @iinjectn\[pulse\] = \[ 0 0 $&edge 100p 100p 1 2 \]
alter @vmode\[pulse\] = \[ 0 0 $&edge 100p 100p 1 2 \]
op
set analysis = $curplot
setplot const
let level_amp = (\{$analysis\}.v(outp) - \{$analysis\}.v(outn)) / resistance
let common_amp = (\{$analysis\}.v(outp) + \{$analysis\}.v(outn)) / 2
echo iout_amp = $&level_amp
alter @vmode\[pulse\] = \[ $&high $&high $&edge 100p 100p 1 2 \]
op
set analysis = $curplot
setplot const
let level_byp = (\{$analysis\}.v(outp) - \{$analysis\}.v(outn)) / resistance
let common_byp = (\{$analysis\}.v(outp) + \{$analysis\}.v(outn)) / 2
let level_low = smaller(level_amp, level_byp)
let level_high = larger(level_amp, level_byp)

* MODE SWITCH IN EACH DIRECTION
let settle_worst = 0
let excursion_worst = 0
let switch_undecided = 0
let switch_short = 0
let common_worst = 0
let common_undecided = 0
foreach from_bypass 0 1
  let first = $from_bypass * high
  let second = high - first
  alter @vmode\[pulse\] = \[ $&first $&second $&edge 100p 100p 1 2 \]
  tran $&step $&stop 0 $&step
  set analysis = $curplot
  setplot const
  let final = $from_bypass * level_amp + (1 - $from_bypass) * level_byp
  let moment = \{$analysis\}.time
  let current = (\{$analysis\}.v(outp) - \{$analysis\}.v(outn)) / resistance
  let samples = length(moment)
  let index = vector(samples)
  let error = abs(current - final)

* Last sample outside the band
  let band = 0.01 * abs(final)
  let outside = (error gt band) * (moment ge edge)
  let last = vecmax(outside * (index + 1)) - 1
  let settle = 0
  if last ge samples - 1
    echo switch from mode $&first V: outside the 1% band at the end so settle_s is not printed
    let switch_undecided = 1
  else
    if last ge 0
      let share = (error\[last\] - band) / (error\[last\] - error\[last + 1\])
      let settle = moment\[last\] + share * (moment\[last + 1\] - moment\[last\]) - edge
    end
    let settle_worst = larger(settle_worst, settle)
    echo switch from mode $&first V: settles 1% in $&settle s
  end

* Tail against the .op level
  if moment\[samples - 1\] lt stop - step
    echo switch from mode $&first V: the transient ended early so settle_s and glitch_pct are not printed
    let switch_undecided = 1
    let switch_short = 1
  end
  if final eq 0
    echo switch from mode $&first V: the .op level is 0 so settle_s is not printed
    let switch_undecided = 1
  else
    let tail_pct = 100 * vecmax(error * (moment ge (0.9 * stop))) / abs(final)
    echo switch from mode $&first V: the last 10% lies within $&tail_pct % of the .op level
    if tail_pct gt 0.2
      echo switch from mode $&first V: the tail is over 0.2 % away so settle_s is not printed
      let switch_undecided = 1
    end
  end

* Excursion beyond both levels
  let excursion = vecmax(larger(current - level_high, level_low - current))
  let excursion_worst = larger(excursion_worst, excursion)
  echo switch from mode $&first V: $&excursion A beyond the two .op levels

* Common mode against the new .op
  let common_final = $from_bypass * common_amp + (1 - $from_bypass) * common_byp
  let common = (\{$analysis\}.v(outp) + \{$analysis\}.v(outn)) / 2
  let common_excursion = vecmax(abs(common - common_final) * (moment ge edge))
  let common_worst = larger(common_worst, common_excursion)
  echo switch from mode $&first V: common mode $&common_excursion V from its .op value at most
  if moment\[samples - 1\] lt stop - step
    echo switch from mode $&first V: the transient ended early so cm_excursion_v is not printed
    let common_undecided = 1
  end
  if common_final eq 0
    echo switch from mode $&first V: the .op common mode is 0 so cm_excursion_v is not printed
    let common_undecided = 1
  end
end
if level_high eq level_low
  echo the two .op levels are equal so settle_s and glitch_pct are not printed
  let switch_undecided = 1
else
  if switch_short eq 0
    let glitch_pct = 100 * excursion_worst / (level_high - level_low)
    echo glitch_pct = $&glitch_pct
  end
end
if switch_undecided eq 0
  echo settle_s = $&settle_worst
end
if common_undecided eq 0
  echo cm_excursion_v = $&common_worst
end

* COMMON-MODE STEP IN EACH MODE
let overshoot_worst = 0
let step_undecided = 0
foreach in_bypass 0 1
  let held = $in_bypass * high
  alter @vmode\[pulse\] = \[ $&held $&held $&edge 100p 100p 1 2 \]
  alter @iinjectp\[pulse\] = \[ $&injected $&injected $&edge 100p 100p 1 2 \]
  alter @iinjectn\[pulse\] = \[ $&injected $&injected $&edge 100p 100p 1 2 \]
  op
  set analysis = $curplot
  setplot const
  let final = (\{$analysis\}.v(outp) + \{$analysis\}.v(outn)) / 2
  alter @iinjectp\[pulse\] = \[ 0 $&injected $&edge 100p 100p 1 2 \]
  alter @iinjectn\[pulse\] = \[ 0 $&injected $&edge 100p 100p 1 2 \]
  tran $&step $&stop 0 $&step
  set analysis = $curplot
  setplot const
  let moment = \{$analysis\}.time
  let deviation = (\{$analysis\}.v(outp) + \{$analysis\}.v(outn)) / 2 - final
  let samples = length(moment)
  let index = vector(samples)

* First peak and the swing after it
  let size = abs(deviation) * (moment ge edge)
* Take a peak under 1 uV as none, since rounding leaves about 1e-16 V
  let peak = vecmax(size)
  if peak lt 1e-6
    echo common-mode step at mode $&held V: no deviation so cm_overshoot_pct is not printed
    let step_undecided = 1
  else
    let first_peak = vecmin(index + (size lt peak) * samples)
    let direction = deviation\[first_peak\] / peak
    let swing = larger(vecmax(-direction * deviation * (index gt first_peak)), 0)
    let overshoot = 100 * swing / peak
    let overshoot_worst = larger(overshoot_worst, overshoot)
    echo common-mode step at mode $&held V: first peak $&peak V and opposite swing $&swing V so overshoot $&overshoot %
  end

* Tail against the .op level
  if moment\[samples - 1\] lt stop - step
    echo common-mode step at mode $&held V: the transient ended early so cm_overshoot_pct is not printed
    let step_undecided = 1
  end
  if final eq 0
    echo common-mode step at mode $&held V: the .op common mode is 0 so cm_overshoot_pct is not printed
    let step_undecided = 1
  else
    let tail_pct = 100 * vecmax(abs(deviation) * (moment ge (0.9 * stop))) / abs(final)
    echo common-mode step at mode $&held V: the last 10% lies within $&tail_pct % of the .op level
    if tail_pct gt 0.2
      echo common-mode step at mode $&held V: the tail is over 0.2 % away so cm_overshoot_pct is not printed
      let step_undecided = 1
    end
  end
end
if step_undecided eq 0
  echo cm_overshoot_pct = $&overshoot_worst
end
.endc"}
