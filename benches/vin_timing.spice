* letra_flash setup and hold of VIN around the rising CLK edge
.include $ROOT/spice/letra_array.spice
.include $ROOT/spice/letra_flash.spice
.include $ROOT/build/layout/letra_slice_wells.spice

* KLU keeps the fill-in low at -20 C; at reltol 1e-3 the power-up transient at typical stopped with
* a time step too small, so the deck uses the 1e-4 of the other benches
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

* VIN ramps over 1 ns from a to b at t1 and from b to c at t2 (in ns). The levels and times are DC
* sources that alter can move between cycles of one transient while the edges stay 1 ns long.
vin_a vin_a 0 0.8
vin_b vin_b 0 0.8
vin_c vin_c 0 0.8
vin_t1 vin_t1 0 1e6
vin_t2 vin_t2 0 1e6
bvin vin_source 0 v = v(vin_a) + (v(vin_b) - v(vin_a)) * min(max(time * 1e9 - v(vin_t1), 0), 1) +
+ (v(vin_c) - v(vin_b)) * min(max(time * 1e9 - v(vin_t2), 0), 1)
rvin vin_source vin 400

* trim mode and trim pins low
rtrim_mode trim_mode 0 1k
rtrim_sign15 trim_sign15 0 1k
rtrim_sign14 trim_sign14 0 1k
rtrim_sign13 trim_sign13 0 1k
rtrim_sign12 trim_sign12 0 1k
rtrim_sign11 trim_sign11 0 1k
rtrim_sign10 trim_sign10 0 1k
rtrim_sign9 trim_sign9 0 1k
rtrim_sign8 trim_sign8 0 1k
rtrim_sign7 trim_sign7 0 1k
rtrim_sign6 trim_sign6 0 1k
rtrim_sign5 trim_sign5 0 1k
rtrim_sign4 trim_sign4 0 1k
rtrim_sign3 trim_sign3 0 1k
rtrim_sign2 trim_sign2 0 1k
rtrim_sign1 trim_sign1 0 1k
rtrim_mag15_4 trim_mag15_4 0 1k
rtrim_mag15_3 trim_mag15_3 0 1k
rtrim_mag15_2 trim_mag15_2 0 1k
rtrim_mag15_1 trim_mag15_1 0 1k
rtrim_mag15_0 trim_mag15_0 0 1k
rtrim_mag14_4 trim_mag14_4 0 1k
rtrim_mag14_3 trim_mag14_3 0 1k
rtrim_mag14_2 trim_mag14_2 0 1k
rtrim_mag14_1 trim_mag14_1 0 1k
rtrim_mag14_0 trim_mag14_0 0 1k
rtrim_mag13_4 trim_mag13_4 0 1k
rtrim_mag13_3 trim_mag13_3 0 1k
rtrim_mag13_2 trim_mag13_2 0 1k
rtrim_mag13_1 trim_mag13_1 0 1k
rtrim_mag13_0 trim_mag13_0 0 1k
rtrim_mag12_4 trim_mag12_4 0 1k
rtrim_mag12_3 trim_mag12_3 0 1k
rtrim_mag12_2 trim_mag12_2 0 1k
rtrim_mag12_1 trim_mag12_1 0 1k
rtrim_mag12_0 trim_mag12_0 0 1k
rtrim_mag11_4 trim_mag11_4 0 1k
rtrim_mag11_3 trim_mag11_3 0 1k
rtrim_mag11_2 trim_mag11_2 0 1k
rtrim_mag11_1 trim_mag11_1 0 1k
rtrim_mag11_0 trim_mag11_0 0 1k
rtrim_mag10_4 trim_mag10_4 0 1k
rtrim_mag10_3 trim_mag10_3 0 1k
rtrim_mag10_2 trim_mag10_2 0 1k
rtrim_mag10_1 trim_mag10_1 0 1k
rtrim_mag10_0 trim_mag10_0 0 1k
rtrim_mag9_4 trim_mag9_4 0 1k
rtrim_mag9_3 trim_mag9_3 0 1k
rtrim_mag9_2 trim_mag9_2 0 1k
rtrim_mag9_1 trim_mag9_1 0 1k
rtrim_mag9_0 trim_mag9_0 0 1k
rtrim_mag8_4 trim_mag8_4 0 1k
rtrim_mag8_3 trim_mag8_3 0 1k
rtrim_mag8_2 trim_mag8_2 0 1k
rtrim_mag8_1 trim_mag8_1 0 1k
rtrim_mag8_0 trim_mag8_0 0 1k
rtrim_mag7_4 trim_mag7_4 0 1k
rtrim_mag7_3 trim_mag7_3 0 1k
rtrim_mag7_2 trim_mag7_2 0 1k
rtrim_mag7_1 trim_mag7_1 0 1k
rtrim_mag7_0 trim_mag7_0 0 1k
rtrim_mag6_4 trim_mag6_4 0 1k
rtrim_mag6_3 trim_mag6_3 0 1k
rtrim_mag6_2 trim_mag6_2 0 1k
rtrim_mag6_1 trim_mag6_1 0 1k
rtrim_mag6_0 trim_mag6_0 0 1k
rtrim_mag5_4 trim_mag5_4 0 1k
rtrim_mag5_3 trim_mag5_3 0 1k
rtrim_mag5_2 trim_mag5_2 0 1k
rtrim_mag5_1 trim_mag5_1 0 1k
rtrim_mag5_0 trim_mag5_0 0 1k
rtrim_mag4_4 trim_mag4_4 0 1k
rtrim_mag4_3 trim_mag4_3 0 1k
rtrim_mag4_2 trim_mag4_2 0 1k
rtrim_mag4_1 trim_mag4_1 0 1k
rtrim_mag4_0 trim_mag4_0 0 1k
rtrim_mag3_4 trim_mag3_4 0 1k
rtrim_mag3_3 trim_mag3_3 0 1k
rtrim_mag3_2 trim_mag3_2 0 1k
rtrim_mag3_1 trim_mag3_1 0 1k
rtrim_mag3_0 trim_mag3_0 0 1k
rtrim_mag2_4 trim_mag2_4 0 1k
rtrim_mag2_3 trim_mag2_3 0 1k
rtrim_mag2_2 trim_mag2_2 0 1k
rtrim_mag2_1 trim_mag2_1 0 1k
rtrim_mag2_0 trim_mag2_0 0 1k
rtrim_mag1_4 trim_mag1_4 0 1k
rtrim_mag1_3 trim_mag1_3 0 1k
rtrim_mag1_2 trim_mag1_2 0 1k
rtrim_mag1_1 trim_mag1_1 0 1k
rtrim_mag1_0 trim_mag1_0 0 1k

* magic extracts no well to substrate junction, so the drawn wells' junctions join each slice here
xwells1 xdut.xarray.xslice1.xpreamp_w1 xdut.xarray.xslice1.xpreamp_w2 vss letra_slice_wells
xwells2 xdut.xarray.xslice2.xpreamp_w1 xdut.xarray.xslice2.xpreamp_w2 vss letra_slice_wells
xwells3 xdut.xarray.xslice3.xpreamp_w1 xdut.xarray.xslice3.xpreamp_w2 vss letra_slice_wells
xwells4 xdut.xarray.xslice4.xpreamp_w1 xdut.xarray.xslice4.xpreamp_w2 vss letra_slice_wells
xwells5 xdut.xarray.xslice5.xpreamp_w1 xdut.xarray.xslice5.xpreamp_w2 vss letra_slice_wells
xwells6 xdut.xarray.xslice6.xpreamp_w1 xdut.xarray.xslice6.xpreamp_w2 vss letra_slice_wells
xwells7 xdut.xarray.xslice7.xpreamp_w1 xdut.xarray.xslice7.xpreamp_w2 vss letra_slice_wells
xwells8 xdut.xarray.xslice8.xpreamp_w1 xdut.xarray.xslice8.xpreamp_w2 vss letra_slice_wells
xwells9 xdut.xarray.xslice9.xpreamp_w1 xdut.xarray.xslice9.xpreamp_w2 vss letra_slice_wells
xwells10 xdut.xarray.xslice10.xpreamp_w1 xdut.xarray.xslice10.xpreamp_w2 vss letra_slice_wells
xwells11 xdut.xarray.xslice11.xpreamp_w1 xdut.xarray.xslice11.xpreamp_w2 vss letra_slice_wells
xwells12 xdut.xarray.xslice12.xpreamp_w1 xdut.xarray.xslice12.xpreamp_w2 vss letra_slice_wells
xwells13 xdut.xarray.xslice13.xpreamp_w1 xdut.xarray.xslice13.xpreamp_w2 vss letra_slice_wells
xwells14 xdut.xarray.xslice14.xpreamp_w1 xdut.xarray.xslice14.xpreamp_w2 vss letra_slice_wells
xwells15 xdut.xarray.xslice15.xpreamp_w1 xdut.xarray.xslice15.xpreamp_w2 vss letra_slice_wells

* kit flip-flop inputs on every output
xload_n_q15 vss q15 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q15 vddl q15 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q14 vss q14 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q14 vddl q14 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q13 vss q13 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q13 vddl q13 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q12 vss q12 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q12 vddl q12 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q11 vss q11 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q11 vddl q11 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q10 vss q10 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q10 vddl q10 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q9 vss q9 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q9 vddl q9 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q8 vss q8 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q8 vddl q8 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q7 vss q7 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q7 vddl q7 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q6 vss q6 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q6 vddl q6 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q5 vss q5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q5 vddl q5 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q4 vss q4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q4 vddl q4 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q3 vss q3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q3 vddl q3 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q2 vss q2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q2 vddl q2 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1
xload_n_q1 vss q1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xload_p_q1 vddl q1 vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1

xdut vin vrefp vrefn ibias clk trim_mode trim_sign15 trim_sign14 trim_sign13 trim_sign12 trim_sign11
+ trim_sign10 trim_sign9 trim_sign8 trim_sign7 trim_sign6 trim_sign5 trim_sign4 trim_sign3 trim_sign2
+ trim_sign1 trim_mag15_4 trim_mag15_3 trim_mag15_2 trim_mag15_1 trim_mag15_0 trim_mag14_4
+ trim_mag14_3 trim_mag14_2 trim_mag14_1 trim_mag14_0 trim_mag13_4 trim_mag13_3 trim_mag13_2
+ trim_mag13_1 trim_mag13_0 trim_mag12_4 trim_mag12_3 trim_mag12_2 trim_mag12_1 trim_mag12_0
+ trim_mag11_4 trim_mag11_3 trim_mag11_2 trim_mag11_1 trim_mag11_0 trim_mag10_4 trim_mag10_3
+ trim_mag10_2 trim_mag10_1 trim_mag10_0 trim_mag9_4 trim_mag9_3 trim_mag9_2 trim_mag9_1 trim_mag9_0
+ trim_mag8_4 trim_mag8_3 trim_mag8_2 trim_mag8_1 trim_mag8_0 trim_mag7_4 trim_mag7_3 trim_mag7_2
+ trim_mag7_1 trim_mag7_0 trim_mag6_4 trim_mag6_3 trim_mag6_2 trim_mag6_1 trim_mag6_0 trim_mag5_4
+ trim_mag5_3 trim_mag5_2 trim_mag5_1 trim_mag5_0 trim_mag4_4 trim_mag4_3 trim_mag4_2 trim_mag4_1
+ trim_mag4_0 trim_mag3_4 trim_mag3_3 trim_mag3_2 trim_mag3_1 trim_mag3_0 trim_mag2_4 trim_mag2_3
+ trim_mag2_2 trim_mag2_1 trim_mag2_0 trim_mag1_4 trim_mag1_3 trim_mag1_2 trim_mag1_1 trim_mag1_0 q15
+ q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 vdda vddl vss letra_flash

.save v(clk) v(vddl) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
+ v(q13) v(q14) v(q15)
.control
set num_threads=1

* the default homotopies fail on the converter, and its bias takes a few hundred ns to settle, so the
* operating point comes from a transient
optran 0 0 0 1n 1u 0

let low_level = 0.8
let high_level = 1.8
let top_level = 1.7375 + 0.0625 / 4
let bottom_level = 0.8625 - 0.0625 / 4
let resolution = 0.05

* bisection brackets (ns), failing end first
let setup_fail = -3
let setup_pass = 5.8
let hold_fail = -4.4
let hold_pass = 2.9

* CLK pin edge from the first cycle
* comparisons use gt and lt, because > in a command line redirects its output to a file
stop when time > 9n
tran 100p 1u
let last = length(time) - 1
let half = v(vddl)[last] / 2
let index = last
while v(clk)[index] gt half
  let index = index - 1
end
let edge_delay = (time[index] + (half - v(clk)[index]) * (time[index + 1] - time[index])
+ / (v(clk)[index + 1] - v(clk)[index])) * 1e9 - 5
echo CLK pin crosses half of VDDL $&edge_delay ns after the source

* each trial is a history cycle at the opposite full scale and then its test cycle. Setup is
* searched first, then hold, and a time passes only when both directions decide right.
let voided = 0
let cycle = 0
let search = 1
let fail_end = setup_fail
let pass_end = setup_pass
let passed = 0
let failed = 0
let first = 0
let direction = 0
let tried = 0
let trial = (fail_end + pass_end) / 2
let testing = 0
let level = low_level
set kind = setup

while search lt 3
  let cycle = cycle + 1
  let edge = 5 + 10 * cycle + edge_delay
  if direction eq 0
    set way = rising
    let history = low_level
    let target = top_level
  else
    set way = falling
    let history = high_level
    let target = bottom_level
  end

  * input for this cycle
  * levels that must be settled start 0.5 ns after the last read, 4.5 ns ahead of the edge
  alter vin_a dc = level
  if testing eq 0
    alter vin_b dc = history
    alter vin_t1 dc = edge - 5.5
    alter vin_c dc = history
    alter vin_t2 dc = 1e6
    let level = history
  else
    alter vin_b dc = target
    if search eq 1
      alter vin_t1 dc = edge - trial
      alter vin_c dc = target
      alter vin_t2 dc = 1e6
      let level = target
    else
      alter vin_t1 dc = edge - 5.5
      alter vin_c dc = history
      alter vin_t2 dc = edge + trial
      let level = history
    end
  end

  delete all
  let until = (edge + 4) * 1e-9
  stop when time > $&until
  resume

  * outputs 4 ns after the edge
  let last = length(time) - 1
  let highs = 0
  foreach node q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
    let highs = highs + (v($node)[last] gt half)
  end

  if testing eq 0
    if ((direction eq 0) and (highs ne 0)) or ((direction eq 1) and (highs ne 15))
      echo Error: $&highs outputs high after the full-scale history cycle $&cycle
      let voided = 1
      let search = 3
    end
    let testing = 1
  else
    let testing = 0
    let tried = tried + 1
    if ((direction eq 0) and (highs eq 15)) or ((direction eq 1) and (highs eq 0))
      echo $kind $way at $&trial ns passes with $&highs outputs high
      if tried lt 2
        let direction = 1 - direction
      else
        let pass_end = trial
        let passed = 1
      end
    else
      echo $kind $way at $&trial ns fails with $&highs outputs high
      let fail_end = trial
      let failed = 1
      let first = direction
      let tried = 2
    end

    * next trial or next search
    if tried eq 2
      let tried = 0
      let direction = first
      let trial = (fail_end + pass_end) / 2
      if (pass_end - fail_end) le resolution
        if (passed eq 0) or (failed eq 0)
          echo Error: the $kind threshold lies outside the bracket at $&pass_end ns
          let voided = 1
          let search = 3
        end
        if search eq 1
          let setup_result = pass_end
          let fail_end = hold_fail
          let pass_end = hold_pass
          let passed = 0
          let failed = 0
          let trial = (fail_end + pass_end) / 2
          set kind = hold
        end
        if search eq 2
          let hold_result = pass_end
        end
        let search = search + 1
      end
    end
  end
end

if voided eq 0
  let setup_ns = setup_result
  let hold_ns = hold_result
  let window_ns = setup_ns + hold_ns
  print setup_ns
  print hold_ns
  print window_ns
end
.endc
.end
