SAR logic co-simulation

.include $ROOT/spice/sar_logic_cosim.spice
* signoff drops this include and supplies the kit cells that the deck uses
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies
vddd vddd 0 {vdd}
vss vss 0 0

* Clock at 1 MHz through two kit inverters
vclock clock_source 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclock clock_source clock_in 1k
xclock_in clock_mid clock_in vddd vss sg13g2_inv_1
xclock_out clk clock_mid vddd vss sg13g2_inv_1

* Reset at start and again in clock 12 of the sixth conversion
vreset reset_source 0 pwl(0 0 2.3u 0 2.302u {vdd} 117.7u {vdd} 117.702u 0 122.7u 0 122.702u {vdd})
rreset reset_source rst_n 1k

* Comparator pattern, 100 ns after each rising clock edge
* Decisions 1 to 12 by conversion: 111111111111 000000000000 101010100001
* 010010011010 101001011010 011110001110 (abandoned) 100001110010
vcompare compare_source 0 pwl(
+ 0 0 12.1u 0 12.102u {vdd} 24.1u {vdd} 24.102u 0 52.1u 0 52.102u {vdd}
+ 53.1u {vdd} 53.102u 0 54.1u 0 54.102u {vdd} 55.1u {vdd} 55.102u 0 56.1u 0 56.102u {vdd}
+ 57.1u {vdd} 57.102u 0 58.1u 0 58.102u {vdd} 59.1u {vdd} 59.102u 0 63.1u 0 63.102u {vdd}
+ 64.1u {vdd} 64.102u 0 73.1u 0 73.102u {vdd} 74.1u {vdd} 74.102u 0 76.1u 0 76.102u {vdd}
+ 77.1u {vdd} 77.102u 0 79.1u 0 79.102u {vdd} 81.1u {vdd} 81.102u 0 82.1u 0 82.102u {vdd}
+ 83.1u {vdd} 83.102u 0 92.1u 0 92.102u {vdd} 93.1u {vdd} 93.102u 0 94.1u 0 94.102u {vdd}
+ 95.1u {vdd} 95.102u 0 97.1u 0 97.102u {vdd} 98.1u {vdd} 98.102u 0 99.1u 0 99.102u {vdd}
+ 101.1u {vdd} 101.102u 0 102.1u 0 102.102u {vdd} 103.1u {vdd} 103.102u 0 113.1u 0 113.102u {vdd}
+ 117.1u {vdd} 117.102u 0 120.1u 0 120.102u {vdd} 123.1u {vdd} 123.102u 0 132.1u 0 132.102u {vdd}
+ 133.1u {vdd} 133.102u 0 137.1u 0 137.102u {vdd} 140.1u {vdd} 140.102u 0 142.1u 0 142.102u {vdd}
+ 143.1u {vdd} 143.102u 0
+ )
rcompare compare_source cmp 1k

* Logic under test
xlogic
+ clk rst_n cmp smp smp_b clk_pump clk_cmp dnp1 dnp2 dnp3 dnp4
+ dnp5 dnp6 dnp7 dnp8 dnp9 dnp10 dnp11 dnn1 dnn2 dnn3
+ dnn4 dnn5 dnn6 dnn7 dnn8 dnn9 dnn10 dnn11 upp_b2 upp_b3
+ upp_b4 upp_b5 upp_b6 upp_b7 upp_b8 upp_b9 upp_b10 upp_b11 upn_b2 upn_b3
+ upn_b4 upn_b5 upn_b6 upn_b7 upn_b8 upn_b9 upn_b10 upn_b11 code0 code1
+ code2 code3 code4 code5 code6 code7 code8 code9 done raw0
+ raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10
+ raw11 vddd vss
+ sar_logic_cosim

* Core-facing loads
cload_smp smp vss 20f
cload_clk_pump clk_pump vss 20f
cload_smp_b smp_b vss 20f
cload_clk_cmp clk_cmp vss 20f
cload_dnp1 dnp1 vss 20f
cload_dnp2 dnp2 vss 20f
cload_dnp3 dnp3 vss 20f
cload_dnp4 dnp4 vss 20f
cload_dnp5 dnp5 vss 20f
cload_dnp6 dnp6 vss 20f
cload_dnp7 dnp7 vss 20f
cload_dnp8 dnp8 vss 20f
cload_dnp9 dnp9 vss 20f
cload_dnp10 dnp10 vss 20f
cload_dnp11 dnp11 vss 20f
cload_dnn1 dnn1 vss 20f
cload_dnn2 dnn2 vss 20f
cload_dnn3 dnn3 vss 20f
cload_dnn4 dnn4 vss 20f
cload_dnn5 dnn5 vss 20f
cload_dnn6 dnn6 vss 20f
cload_dnn7 dnn7 vss 20f
cload_dnn8 dnn8 vss 20f
cload_dnn9 dnn9 vss 20f
cload_dnn10 dnn10 vss 20f
cload_dnn11 dnn11 vss 20f
cload_upp_b2 upp_b2 vss 20f
cload_upp_b3 upp_b3 vss 20f
cload_upp_b4 upp_b4 vss 20f
cload_upp_b5 upp_b5 vss 20f
cload_upp_b6 upp_b6 vss 20f
cload_upp_b7 upp_b7 vss 20f
cload_upp_b8 upp_b8 vss 20f
cload_upp_b9 upp_b9 vss 20f
cload_upp_b10 upp_b10 vss 20f
cload_upp_b11 upp_b11 vss 20f
cload_upn_b2 upn_b2 vss 20f
cload_upn_b3 upn_b3 vss 20f
cload_upn_b4 upn_b4 vss 20f
cload_upn_b5 upn_b5 vss 20f
cload_upn_b6 upn_b6 vss 20f
cload_upn_b7 upn_b7 vss 20f
cload_upn_b8 upn_b8 vss 20f
cload_upn_b9 upn_b9 vss 20f
cload_upn_b10 upn_b10 vss 20f
cload_upn_b11 upn_b11 vss 20f

.save v(clk) v(rst_n) v(cmp) v(vddd)
+ v(smp) v(smp_b) v(clk_cmp) v(dnp1) v(dnp2) v(dnp3) v(dnp4) v(dnp5)
+ v(dnp6) v(dnp7) v(dnp8) v(dnp9) v(dnp10) v(dnp11) v(dnn1) v(dnn2)
+ v(dnn3) v(dnn4) v(dnn5) v(dnn6) v(dnn7) v(dnn8) v(dnn9) v(dnn10)
+ v(dnn11) v(upp_b2) v(upp_b3) v(upp_b4) v(upp_b5) v(upp_b6) v(upp_b7) v(upp_b8)
+ v(upp_b9) v(upp_b10) v(upp_b11) v(upn_b2) v(upn_b3) v(upn_b4) v(upn_b5) v(upn_b6)
+ v(upn_b7) v(upn_b8) v(upn_b9) v(upn_b10) v(upn_b11) v(code0) v(code1) v(code2)
+ v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(done)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7)
+ v(raw8) v(raw9) v(raw10) v(raw11)

.control
set noaskquit
tran 1n 146u 0 20n

* Classify the outputs
let high = 0.8*v(vddd)
let low = 0.2*v(vddd)
let unknown = 0*time
foreach name smp smp_b clk_cmp dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnp7 dnp8 dnp9 dnp10 dnp11 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 dnn7 dnn8 dnn9 dnn10 dnn11 upp_b2 upp_b3 upp_b4 upp_b5 upp_b6 upp_b7 upp_b8 upp_b9 upp_b10 upp_b11 upn_b2 upn_b3 upn_b4 upn_b5 upn_b6 upn_b7 upn_b8 upn_b9 upn_b10 upn_b11 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11
  let unknown = unknown + (v($name) gt low)*(v($name) lt high)
end
let smp_level = v(smp) gt high
let smp_b_level = v(smp_b) gt high
let clk_cmp_level = v(clk_cmp) gt high
let done_level = v(done) gt high

* Pack the buses into words, bit i weighing 2^i
let dnp_word = 0*time
let dnn_word = 0*time
let place = 2
foreach index 1 2 3 4 5 6 7 8 9 10 11
  let dnp_word = dnp_word + place*(v(dnp$index) gt high)
  let dnn_word = dnn_word + place*(v(dnn$index) gt high)
  let place = 2*place
end
let upp_word = 0*time
let upn_word = 0*time
let place = 4
foreach index 2 3 4 5 6 7 8 9 10 11
  let upp_word = upp_word + place*(v(upp_b$index) lt low)
  let upn_word = upn_word + place*(v(upn_b$index) lt low)
  let place = 2*place
end
let code_word = 0*time
let raw_word = 0*time
let place = 1
foreach index 0 1 2 3 4 5 6 7 8 9 10 11
  if $index lt 10
    let code_word = code_word + place*(v(code$index) gt high)
  end
  let raw_word = raw_word + place*(v(raw$index) gt high)
  let place = 2*place
end

* Resample on 1 ns, so that sample k is at k ns
linearize unknown smp_level smp_b_level clk_cmp_level done_level dnp_word dnn_word upp_word upn_word code_word raw_word

* Count misses, with a tolerance of half a step, because linearize interpolates
let timing_errors = 0
let plate_errors = 0
let code_errors = 0
let reset_errors = 0
let unknown_errors = 0

* Expected results by conversion
compose expect_raw values 4095 0 2721 1178 2650 1934 2162
compose expect_code values 1023 0 662 304 642 0 513

* Check each conversion, which starts at 5 us + 20 us m
foreach m 0 1 2 3 4 5 6
  let base = 5000 + 20000*$m
  let raw_expected = expect_raw[$m]
  let code_expected = expect_code[$m]
  let last_clock = 19
  if $m eq 5
    let last_clock = 12
  end

  * Check tracking
  let k1 = base - 20
  let k2 = base + 20
  let k3 = base + 6480
  let k4 = base + 6520
  let timing_errors = timing_errors + (smp_level[$&k1] gt 0.5) + (smp_level[$&k2] lt 0.5)
  let timing_errors = timing_errors + (smp_level[$&k3] lt 0.5) + (smp_level[$&k4] gt 0.5)
  let timing_errors = timing_errors + (smp_b_level[$&k1] lt 0.5) + (smp_b_level[$&k2] gt 0.5)
  let timing_errors = timing_errors + (smp_b_level[$&k3] gt 0.5) + (smp_b_level[$&k4] lt 0.5)

  * Check the comparator clock in every clock of the conversion
  let clock = 0
  while clock le last_clock
    let k = base + 1000*clock
    if clock ge 7 and clock le 18
      let k1 = k - 20
      let k2 = k + 20
      let k3 = k + 480
      let k4 = k + 520
      let timing_errors = timing_errors + (clk_cmp_level[$&k1] gt 0.5) + (clk_cmp_level[$&k2] lt 0.5)
      let timing_errors = timing_errors + (clk_cmp_level[$&k3] lt 0.5) + (clk_cmp_level[$&k4] gt 0.5)
    else
      let k1 = k + 250
      let k2 = k + 750
      let timing_errors = timing_errors + (clk_cmp_level[$&k1] gt 0.5) + (clk_cmp_level[$&k2] gt 0.5)
    end
    let clock = clock + 1
  end

  * Check the plates sampled at track start
  let k = base + 20
  let plate_errors = plate_errors + (dnp_word[$&k] gt 0.5) + (dnn_word[$&k] gt 0.5)
  let plate_errors = plate_errors + (upp_word[$&k] gt 0.5) + (upn_word[$&k] gt 0.5)

  * Check the plates 20 ns before and after each step
  let step = 1
  while step le last_clock - 7 and step le 11
    let weight = 2^(12 - step)
    let dnp_after = floor(raw_expected/weight)*weight
    let dnn_after = 4096 - weight - dnp_after
    let dnp_before = floor(raw_expected/(2*weight))*2*weight
    let dnn_before = 4096 - 2*weight - dnp_before
    let upn_before = floor(dnp_before/4)*4
    let upp_before = floor(dnn_before/4)*4
    let upn_after = floor(dnp_after/4)*4
    let upp_after = floor(dnn_after/4)*4
    let k1 = base + 1000*(6 + step) + 480
    let k2 = k1 + 40
    let plate_errors = plate_errors + (abs(dnp_word[$&k1] - dnp_before) gt 0.5) + (abs(dnn_word[$&k1] - dnn_before) gt 0.5)
    let plate_errors = plate_errors + (abs(upn_word[$&k1] - upn_before) gt 0.5) + (abs(upp_word[$&k1] - upp_before) gt 0.5)
    let plate_errors = plate_errors + (abs(dnp_word[$&k2] - dnp_after) gt 0.5) + (abs(dnn_word[$&k2] - dnn_after) gt 0.5)
    let plate_errors = plate_errors + (abs(upn_word[$&k2] - upn_after) gt 0.5) + (abs(upp_word[$&k2] - upp_after) gt 0.5)
    let step = step + 1
  end

  if $m ne 5
    * Check done, the result and the plates in clock 19
    let k1 = base + 18980
    let k2 = base + 19020
    let k3 = base + 19980
    let k4 = base + 20020
    let k = base + 19500
    let timing_errors = timing_errors + (done_level[$&k1] gt 0.5) + (done_level[$&k2] lt 0.5)
    let timing_errors = timing_errors + (done_level[$&k3] lt 0.5) + (done_level[$&k4] gt 0.5)
    let code_errors = code_errors + (abs(code_word[$&k] - code_expected) gt 0.5) + (abs(raw_word[$&k] - raw_expected) gt 0.5)
    let plate_errors = plate_errors + (abs(dnp_word[$&k3] - floor(raw_expected/2)*2) gt 0.5) + (dnp_word[$&k4] gt 0.5)
    let plate_errors = plate_errors + (abs(dnp_word[$&k3] + dnn_word[$&k3] - 4094) gt 0.5) + (dnn_word[$&k4] gt 0.5)
  else
    * Check the reset state of the abandoned conversion
    let k = base + 20
    let k0 = base + 12600
    let k1 = base + 12720
    let k2 = base + 19980
    let reset_errors = reset_errors + (vecmax(smp_level[$&k1,$&k2]) gt 0.5) + (vecmin(smp_b_level[$&k1,$&k2]) lt 0.5)
    let reset_errors = reset_errors + (vecmax(clk_cmp_level[$&k1,$&k2]) gt 0.5) + (vecmax(done_level[$&k,$&k2]) gt 0.5)
    let reset_errors = reset_errors + (vecmax(dnp_word[$&k1,$&k2] + dnn_word[$&k1,$&k2]) gt 0.5)
    let reset_errors = reset_errors + (vecmax(upp_word[$&k1,$&k2] + upn_word[$&k1,$&k2]) gt 0.5)
    let reset_errors = reset_errors + (vecmax(code_word[$&k1,$&k2] + raw_word[$&k1,$&k2]) gt 0.5)
    let reset_errors = reset_errors + (vecmax(dnp_word[$&k0] + dnn_word[$&k0]) lt 0.5)
  end
end

* Check the power-up reset before the first track
let k1 = 50
let k2 = 4980
let reset_errors = reset_errors + (vecmax(smp_level[$&k1,$&k2]) gt 0.5) + (vecmin(smp_b_level[$&k1,$&k2]) lt 0.5)
let reset_errors = reset_errors + (vecmax(clk_cmp_level[$&k1,$&k2]) gt 0.5) + (vecmax(done_level[$&k1,$&k2]) gt 0.5)
let reset_errors = reset_errors + (vecmax(dnp_word[$&k1,$&k2] + dnn_word[$&k1,$&k2]) gt 0.5)
let reset_errors = reset_errors + (vecmax(upp_word[$&k1,$&k2] + upn_word[$&k1,$&k2]) gt 0.5)
let reset_errors = reset_errors + (vecmax(code_word[$&k1,$&k2] + raw_word[$&k1,$&k2]) gt 0.5)

* Check for unknown levels a quarter clock away from the edges
let k = 250
while k lt 146000
  let unknown_errors = unknown_errors + (unknown[$&k] gt 0.5)
  let k = k + 500
end

let sequence_errors = timing_errors + plate_errors + code_errors + reset_errors + unknown_errors
echo "timing_errors = $&timing_errors"
echo "plate_errors = $&plate_errors"
echo "code_errors = $&code_errors"
echo "reset_errors = $&reset_errors"
echo "unknown_errors = $&unknown_errors"
echo "sequence_errors = $&sequence_errors"
.endc
.end
