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
C {isource.sym} 200 -200 0 0 {name=Iin value="dc \{offset\} sin(\{offset\} \{amplitude\} 10meg)"}
C {lab_pin.sym} 200 -230 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 200 -170 0 1 {name=l18 lab=inp}
C {capa.sym} 300 -200 0 0 {name=Cs value="\{cs\}"}
C {lab_pin.sym} 300 -230 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 300 -170 0 1 {name=l20 lab=inn}
C {res.sym} 900 -200 0 0 {name=Rload value="1k"}
C {lab_pin.sym} 900 -230 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 900 -170 0 1 {name=l22 lab=outn}
C {sky130_fd_pr/corner.sym} -200 200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} -200 -500 0 0 {name=parameters only_toplevel=false value=".param vdd=1.8 iref=10u cs=2p offset=0 amplitude=0
.options noinit"}
C {code_shown.sym} 1000 -500 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
let high = @vdd\[dc\]

* SWEEP LISTS, PEAK TO PEAK IN A
* Keep each list on one line: tools/thd_full.tcl swaps these three lines
* for the datasheet's lists
set bipolar_list = ( 100e-6 150e-6 200e-6 250e-6 300e-6 350e-6 400e-6 )
set unipolar_list = ( 100e-6 150e-6 200e-6 250e-6 300e-6 350e-6 400e-6 )
set amplifier_list = ( 10e-6 15e-6 20e-6 25e-6 30e-6 40e-6 50e-6 )

* TIMING
* Settle two periods before the window: after one, THD still reads 2% off
* its value after ten
let source = @iin\[sin\]
let frequency = source\[2\]
let grid = 0.1e-9
let settling = 2 / frequency
let stop = 4 / frequency
let samples = 2 / (frequency * grid)

foreach sweep 1 2 3
  * SWEEP SETTINGS
  if $sweep = 1
    set list = ( $bipolar_list )
    set name = bipolar
    set figure = iin_pp_1pct
    set level = 1
    set one_way = 0
  end
  if $sweep = 2
    set list = ( $unipolar_list )
    set name = unipolar
    set figure = iin_pp_1pct_dc
    set level = 1
    set one_way = 1
  end
  if $sweep = 3
    set list = ( $amplifier_list )
    set name = amplifier
    set figure = iin_pp_1pct_amp
    set level = 0
    set one_way = 1
  end
  set count = 0
  set previous_pp = 0
  set previous_thd = 0
  set found = 0
  set decided = 1

  foreach pp $list
    let next = $count + 1
    set count = $&next

    * INPUT AND MODE
    * Zero first, so that a word that is no number leaves no old amplitude
    let amplitude = 0
    let amplitude = $pp / 2
    let offset = amplitude * $one_way
    let mode_level = high * $level
    alterparam amplitude=$&amplitude
    alterparam offset=$&offset
    reset
    alter vmode dc=$&mode_level

    * Read the source and mode back, since a failed alterparam keeps the
    * last step's input and reset drops alter
    let source = @iin\[sin\]
    let applied_pp = 2 * source\[1\]
    let applied_mode = @vmode\[dc\]
    set applied = $&applied_pp
    set input_good = 0
    if amplitude > 0 & abs(source\[1\] - amplitude) <= 1e-6 * amplitude & abs(source\[0\] - offset) <= 1e-6 * amplitude
      if abs(applied_mode - mode_level) <= 1e-6 & applied_pp > $previous_pp
        set input_good = 1
      end
    end

    * TRANSIENT
    tran $&grid $&stop $&settling $&grid
    set ran = 0
    if time\[length(time) - 1\] >= stop * (1 - 1e-9)
      set ran = 1
    end
    let output = (v(outp) - v(outn)) / @rload\[resistance\]
    linearize output

    * FOURIER SUMS OVER WHOLE PERIODS
    * Drop the last sample, which repeats the first
    set on_grid = 0
    if abs(length(time) - 1 - samples) < 0.5
      set on_grid = 1
    end
    let last = length(time) - 2
    let window = output\[0,last\]
    let phase = 2 * pi * frequency * (time\[0,last\] - time\[0\])
    let harmonic = 1
    let fundamental = 0
    let power = 0
    while harmonic <= 9
      let inphase = 2 * mean(window * cos(harmonic * phase))
      let quadrature = 2 * mean(window * sin(harmonic * phase))
      if harmonic = 1
        let fundamental = sqrt(inphase^2 + quadrature^2)
      else
        let power = power + inphase^2 + quadrature^2
      end
      let harmonic = harmonic + 1
    end
    set valid = 0
    if $input_good = 1 & $ran = 1 & $on_grid = 1 & fundamental > 0
      let thd = 100 * sqrt(power) / fundamental
      set valid = 1
    end

    * STEP FIGURES AND CROSSING
    if $valid = 1
      echo thd_\{$name\}_pct_\{$count\} = $&thd
      echo iin_pp_\{$name\}_\{$count\} = $applied
      if $found = 0 & thd >= 1
        let crossing = $previous_pp + ($applied - $previous_pp) * (1 - $previous_thd) / (thd - $previous_thd)
        set crossing = $&crossing
        set found = 1
      end
      set previous_pp = $applied
      set previous_thd = $&thd
    else
      set decided = 0
    end
    destroy all
  end

  * CROSSING, OR THE LARGEST STEP AS A LOWER BOUND
  if $decided = 1 & $count > 0
    if $found = 1
      echo $figure = $crossing
    else
      echo $figure = $previous_pp
    end
  end
end
.endc"}
