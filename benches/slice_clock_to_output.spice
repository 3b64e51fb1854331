* letra_slice clock to output at 2 mV overdrive after a full-scale opposite decision
.include $ROOT/build/spice/letra_ladder.spice
.include $ROOT/build/spice/letra_bias.spice
.include $ROOT/build/spice/letra_clock_driver.spice
.include $ROOT/build/spice/letra_level_up.spice
.include $ROOT/build/layout/letra_slice_wells.spice

.option klu
.option reltol=1e-4 method=gear noinit

* supplies, references, bias and clock
vdda vdda 0 {vdd}
vddl vddl 0 {vddd}
vss vss 0 0
ibias vdda ibias 20u
vrefp refp 0 1.8
rrefp refp vrefp 10
vrefn refn 0 0.8
rrefn refn vrefn 10
vclock clock 0 pulse(0 {vddd} 4.95n 100p 100p 4.9n 10n)
rclock clock clk 1k

* input, set between cycles 4.5 ns after each deciding edge
vin vin_source 0 0.8
rvin vin_source vin 400

* trim mode and trim pins low
rtrim_mode trim_mode 0 1k
rtrim_sign trim_sign 0 1k
rtrim_mag0 trim_mag0 0 1k
rtrim_mag1 trim_mag1 0 1k
rtrim_mag2 trim_mag2 0 1k
rtrim_mag3 trim_mag3 0 1k
rtrim_mag4 trim_mag4 0 1k

* shared blocks and the measured slice on tap 15
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss
+ letra_ladder
xbias ibias vbp vbn vdda vddl vss letra_bias
xclock clk clkl clklb clksb equ trk vdda vddl vss letra_clock_driver
xmode trim_mode tm tmb vddl vdda vddl vss letra_level_up
xslice vin tap15 q tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice

* the other fourteen slices load the clock driver, ladder, bias and input as in the converter
xslice1 vin tap1 q1 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice2 vin tap2 q2 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice3 vin tap3 q3 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice4 vin tap4 q4 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice5 vin tap5 q5 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice6 vin tap6 q6 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice7 vin tap7 q7 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice8 vin tap8 q8 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice9 vin tap9 q9 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice10 vin tap10 q10 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice11 vin tap11 q11 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice12 vin tap12 q12 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice13 vin tap13 q13 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice
xslice14 vin tap14 q14 tm tmb clkl clklb clksb equ trk vbp vbn trim_sign trim_mag0 trim_mag1 trim_mag2
+ trim_mag3 trim_mag4 vdda vddl vss letra_slice

* magic extracts no well to substrate junction, so the drawn wells' junctions join each slice here
xwells xslice.xpreamp_w1 xslice.xpreamp_w2 vss letra_slice_wells
xwells1 xslice1.xpreamp_w1 xslice1.xpreamp_w2 vss letra_slice_wells
xwells2 xslice2.xpreamp_w1 xslice2.xpreamp_w2 vss letra_slice_wells
xwells3 xslice3.xpreamp_w1 xslice3.xpreamp_w2 vss letra_slice_wells
xwells4 xslice4.xpreamp_w1 xslice4.xpreamp_w2 vss letra_slice_wells
xwells5 xslice5.xpreamp_w1 xslice5.xpreamp_w2 vss letra_slice_wells
xwells6 xslice6.xpreamp_w1 xslice6.xpreamp_w2 vss letra_slice_wells
xwells7 xslice7.xpreamp_w1 xslice7.xpreamp_w2 vss letra_slice_wells
xwells8 xslice8.xpreamp_w1 xslice8.xpreamp_w2 vss letra_slice_wells
xwells9 xslice9.xpreamp_w1 xslice9.xpreamp_w2 vss letra_slice_wells
xwells10 xslice10.xpreamp_w1 xslice10.xpreamp_w2 vss letra_slice_wells
xwells11 xslice11.xpreamp_w1 xslice11.xpreamp_w2 vss letra_slice_wells
xwells12 xslice12.xpreamp_w1 xslice12.xpreamp_w2 vss letra_slice_wells
xwells13 xslice13.xpreamp_w1 xslice13.xpreamp_w2 vss letra_slice_wells
xwells14 xslice14.xpreamp_w1 xslice14.xpreamp_w2 vss letra_slice_wells

* the D pin of the kit's sg13g2_dfrbp_1 on every output, as its two input devices
xload_n vss q vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p vddl q vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n1 vss q1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p1 vddl q1 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n2 vss q2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p2 vddl q2 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n3 vss q3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p3 vddl q3 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n4 vss q4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p4 vddl q4 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n5 vss q5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p5 vddl q5 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n6 vss q6 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p6 vddl q6 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n7 vss q7 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p7 vddl q7 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n8 vss q8 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p8 vddl q8 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n9 vss q9 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p9 vddl q9 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n10 vss q10 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p10 vddl q10 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n11 vss q11 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p11 vddl q11 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n12 vss q12 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p12 vddl q12 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n13 vss q13 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p13 vddl q13 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n14 vss q14 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p14 vddl q14 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1

.save v(clk) v(q) v(vddl) v(tap15)
.control
set num_threads=1

* the default homotopies fail on the converter's latches, so the operating point comes from a transient
optran 0 0 0 1n 1u 0

let low_level = 0.8
let high_level = 1.8
let overdrive = 2e-3
let resolution = 0.25e-3
let span = 20e-3

* first cycle, read 4.5 ns after its edge
stop when time > 9.5n
tran 100p 1u
let last = length(time) - 1
let half = v(vddl)[last] / 2
let tap = v(tap15)[last]
let cycle = 0

* stages: trip point after a low decision, after a high one, then the two delays at 2 mV overdrive
let stage = 0
let low_end = tap - span
let high_end = tap + span
let voided = 0
while stage lt 4
  if (stage eq 0) or (stage eq 2)
    let history = low_level
  else
    let history = high_level
  end
  if stage lt 2
    let level = (low_end + high_end) / 2
  end
  if stage eq 2
    let level = rising_trip + overdrive
  end
  if stage eq 3
    let level = falling_trip - overdrive
  end

  * full-scale opposite decision
  alter vin dc = history
  let cycle = cycle + 1
  let until = (9.5 + 10 * cycle) * 1e-9
  delete all
  stop when time > $&until
  resume
  let last = length(time) - 1
  let high = v(q)[last] gt half
  if high ne (history gt tap)
    echo Error: the history cycle $&cycle decided wrong
    let voided = 1
    let stage = 4
  end

  * test cycle
  alter vin dc = level
  let cycle = cycle + 1
  let until = (9.5 + 10 * cycle) * 1e-9
  delete all
  stop when time > $&until
  resume
  let last = length(time) - 1
  let high = v(q)[last] gt half

  if stage lt 2
    if high
      let high_end = level
    else
      let low_end = level
    end
    if (high_end - low_end) le resolution
      if (low_end le (tap - span + resolution)) or (high_end ge (tap + span - resolution))
        echo Error: the trip point lies outside the bracket of $&span V about the tap
        let voided = 1
        let stage = 4
      end
      if stage eq 0
        let rising_trip = (low_end + high_end) / 2
      else
        let falling_trip = (low_end + high_end) / 2
      end
      let low_end = tap - span
      let high_end = tap + span
      let stage = stage + 1
    end
  else
    let start = (4 + 10 * cycle) * 1e-9
    if stage eq 2
      if high eq 0
        echo Error: the rising test cycle decided low
        let voided = 1
      end
      meas tran clock_rise when v(clk)=$&half rise=1 td=$&start
      meas tran output_rise when v(q)=$&half rise=1 td=$&start
      let rising_ns = (output_rise - clock_rise) * 1e9
    else
      if high
        echo Error: the falling test cycle decided high
        let voided = 1
      end
      meas tran clock_fall when v(clk)=$&half rise=1 td=$&start
      meas tran output_fall when v(q)=$&half fall=1 td=$&start
      let falling_ns = (output_fall - clock_fall) * 1e9
    end
    let stage = stage + 1
  end
end

if voided eq 0
  let tap_mv = tap * 1e3
  let rising_trip_mv = (rising_trip - tap) * 1e3
  let falling_trip_mv = (falling_trip - tap) * 1e3
  echo tap $&tap_mv mV, trip $&rising_trip_mv mV from it after a low decision and $&falling_trip_mv mV after a high one
  let delay_ns = max(rising_ns, falling_ns)
  print rising_ns
  print falling_ns
  print delay_ns
end
.endc
.end
