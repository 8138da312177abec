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
C {vsource.sym} 100 0 0 0 {name=Vmode value="0"}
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
C {sky130_fd_pr/corner.sym} -200 200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} -200 -500 0 0 {name=parameters only_toplevel=false value=".param vdd=1.8 iref=10u cs=2p servo_start=0
.ic v(x1.servo)=\{servo_start\}"}
C {code_shown.sym} 1000 -500 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
define larger(a, b) (a + b + abs(a - b)) / 2
let high = @vdd\[dc\]
let resistance = @rload\[resistance\]
let step = 1n
let stop = 3u

* LEVEL OF EACH MODE
alter vmode dc=0
op
set analysis = $curplot
setplot const
let level_amp = (\{$analysis\}.v(outp) - \{$analysis\}.v(outn)) / resistance
let common_amp = (\{$analysis\}.v(outp) + \{$analysis\}.v(outn)) / 2
alter vmode dc=$&high
op
set analysis = $curplot
setplot const
let level_byp = (\{$analysis\}.v(outp) - \{$analysis\}.v(outn)) / resistance
let common_byp = (\{$analysis\}.v(outp) + \{$analysis\}.v(outn)) / 2

* SERVO FROM EACH RAIL IN EACH MODE
* Change servo_start with alterparam and reset, as .ic is read with the netlist and holds the node in a transient's start only, never in .op
let settle_worst = 0
let undecided = 0
foreach from_vdd 0 1
  let rail = $from_vdd * high
  alterparam servo_start=$&rail
  reset
  foreach in_bypass 0 1
    let held = $in_bypass * high
    alter vmode dc=$&held
    tran $&step $&stop 0 $&step
    set analysis = $curplot
    setplot const
    let level = $in_bypass * level_byp + (1 - $in_bypass) * level_amp
    let common_level = $in_bypass * common_byp + (1 - $in_bypass) * common_amp
    let moment = \{$analysis\}.time
    let current = (\{$analysis\}.v(outp) - \{$analysis\}.v(outn)) / resistance
    let common = (\{$analysis\}.v(outp) + \{$analysis\}.v(outn)) / 2
    let start = \{$analysis\}.v(x1.servo)\[0\]
    let samples = length(moment)
    let index = vector(samples)

* Start at the rail
    echo servo from $&rail V at mode $&held V: starts at $&start V
    if abs(start - rail) gt 1m
      echo servo from $&rail V at mode $&held V: the .ic missed the rail so servo_settle_s is not printed
      let undecided = 1
    end

* Transient to the end
    if moment\[samples - 1\] lt stop - step
      echo servo from $&rail V at mode $&held V: the transient ended early so servo_settle_s is not printed
      let undecided = 1
    end

* Later of the current and the common mode
    let settle = 0
    let banded = 1
    foreach on_common 0 1
      set quantity = current
      if $on_common eq 1
        set quantity = ( common mode )
      end
      let trace = $on_common * common + (1 - $on_common) * current
      let final = $on_common * common_level + (1 - $on_common) * level
      let error = abs(trace - final)

* Last sample outside the band
      let band = 0.01 * abs(final)
      let outside = error gt band
      let last = vecmax(outside * (index + 1)) - 1
      if last ge samples - 1
        echo servo from $&rail V at mode $&held V: the $quantity is outside the 1% band at the end so servo_settle_s is not printed
        let undecided = 1
        let banded = 0
      else
        let reach = 0
        if last ge 0
          let share = (error\[last\] - band) / (error\[last\] - error\[last + 1\])
          let reach = moment\[last\] + share * (moment\[last + 1\] - moment\[last\])
        end
        let settle = larger(settle, reach)
        echo servo from $&rail V at mode $&held V: $quantity settles 1% in $&reach s
      end

* Tail against the .op level
      if final eq 0
        echo servo from $&rail V at mode $&held V: the .op $quantity is 0 so servo_settle_s is not printed
        let undecided = 1
      else
        let tail_pct = 100 * vecmax(error * (moment ge (0.9 * stop))) / abs(final)
        echo servo from $&rail V at mode $&held V: the last 10% of the $quantity lies within $&tail_pct % of the .op level
        if tail_pct gt 0.2
          echo servo from $&rail V at mode $&held V: the tail of the $quantity is over 0.2 % away so servo_settle_s is not printed
          let undecided = 1
        end
      end
    end
    if banded eq 1
      let settle_worst = larger(settle_worst, settle)
      echo servo from $&rail V at mode $&held V: settles 1% in $&settle s
    end
  end
end
if undecided eq 0
  echo servo_settle_s = $&settle_worst
end
.endc"}
