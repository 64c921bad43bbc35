lane_cosim demo: receiver logic in d_cosim with a fixed bank pattern

* Run after benches/cosim/build.sh, in a folder that holds lane_settings.txt.
* Every A capture aligned with clk_word sees codes 7 0 5 2, the A capture
* between them 1 6 3 4, the B capture after an aligned edge 0 7 4 3 and the
* one before it 4 3 7 0, by sub-lane. With mid-scale thresholds each word
* decides 0x5a65 (23141). Two of the codes carry a thermometer bubble.

* CLOCKS AND RESET
vrst rst_n 0 pwl(0 0 2n 0 2.02n 1.8)
vclk200 clk_capture 0 pulse(0 1.8 20n 20p 20p 2.48n 5n)
vclk100 clk_word 0 pulse(0 1.8 20n 20p 20p 4.98n 10n)
vreference clk_reference 0 pulse(0 1.8 23n 20p 20p 4.98n 10n)

* BANK WAVEFORMS
* A banks change on clk_capture falling edges and B banks on rising edges,
* half a period away from the edge that captures them.
vzero zero 0 0
vone one 0 1.8
vax ax 0 pulse(0 1.8 17.5n 20p 20p 4.98n 10n)
vay ay 0 pulse(0 1.8 22.5n 20p 20p 4.98n 10n)
vbp bp 0 pulse(0 1.8 20n 20p 20p 4.98n 10n)
vbq bq 0 pulse(0 1.8 25n 20p 20p 4.98n 10n)

* BRIDGES IN
.model to_digital adc_bridge in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p
abridge_in [rst_n clk_capture clk_word clk_reference zero one ax ay bp bq]
+ [d_rst_n d_clk_capture d_clk_word d_clk_reference d_zero d_one d_ax d_ay d_bp d_bq] to_digital

* LOGIC
* Port lists run from the most significant bit: in[59] first, out[62] first.
.model logic d_cosim simulation="build/cosim/lane_cosim.so" delay=10p
alogic
+ [
+ d_clk_reference
+ d_zero d_zero d_zero d_zero d_bp d_bp d_bp d_bq
+ d_bq d_one d_bq d_one d_one d_one d_bp d_bp
+ d_bp d_bp d_one d_one d_one d_zero d_zero d_zero
+ d_bq d_bq d_bq d_bq d_zero d_zero d_zero d_ay
+ d_ay d_one d_one d_zero d_ax d_zero d_ax d_one
+ d_one d_one d_zero d_ay d_ay d_ay d_ay d_ay
+ d_ay d_ax d_ax d_ax d_ax d_ax d_ax d_one
+ d_clk_word d_clk_capture d_rst_n
+ ]
+ [
+ o_status8
+ o_range7 o_range6 o_range5 o_range4 o_range3 o_range2 o_range1 o_range0
+ o_status7 o_status6 o_status5 o_status4 o_status3 o_status2 o_status1 o_status0
+ o_cal_en o_lvl_dn o_lvl_up o_delay5 o_delay4 o_delay3 o_delay2 o_delay1
+ o_delay0 o_trim19 o_trim18 o_trim17 o_trim16 o_trim15 o_trim14 o_trim13
+ o_trim12 o_trim11 o_trim10 o_trim9 o_trim8 o_trim7 o_trim6 o_trim5
+ o_trim4 o_trim3 o_trim2 o_trim1 o_trim0 o_valid o_data15 o_data14
+ o_data13 o_data12 o_data11 o_data10 o_data9 o_data8 o_data7 o_data6
+ o_data5 o_data4 o_data3 o_data2 o_data1 o_data0
+ ] logic

* BRIDGES OUT
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p
abridge_out
+ [
+ o_status8
+ o_range7 o_range6 o_range5 o_range4 o_range3 o_range2 o_range1 o_range0
+ o_status7 o_status6 o_status5 o_status4 o_status3 o_status2 o_status1 o_status0
+ o_cal_en o_lvl_dn o_lvl_up o_delay5 o_delay4 o_delay3 o_delay2 o_delay1
+ o_delay0 o_trim19 o_trim18 o_trim17 o_trim16 o_trim15 o_trim14 o_trim13
+ o_trim12 o_trim11 o_trim10 o_trim9 o_trim8 o_trim7 o_trim6 o_trim5
+ o_trim4 o_trim3 o_trim2 o_trim1 o_trim0 o_valid o_data15 o_data14
+ o_data13 o_data12 o_data11 o_data10 o_data9 o_data8 o_data7 o_data6
+ o_data5 o_data4 o_data3 o_data2 o_data1 o_data0
+ ]
+ [
+ status8
+ range7 range6 range5 range4 range3 range2 range1 range0
+ status7 status6 status5 status4 status3 status2 status1 status0
+ cal_en lvl_dn lvl_up delay5 delay4 delay3 delay2 delay1
+ delay0 trim19 trim18 trim17 trim16 trim15 trim14 trim13
+ trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5
+ trim4 trim3 trim2 trim1 trim0 valid data15 data14
+ data13 data12 data11 data10 data9 data8 data7 data6
+ data5 data4 data3 data2 data1 data0
+ ] to_analog

.control
set num_threads=1
tran 5p 130n
linearize

* WORDS
* 200 samples a nanosecond after linearize.
foreach at 95 105 115 125
  let index = $at * 200
  let word = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let word = word + weight * (v(data$bit)[index] gt 0.9)
    let weight = 2 * weight
  end
  let ok = v(valid)[index] gt 0.9
  echo demo_word $at ns: data $&word valid $&ok
end

* SETTINGS
let index = 125 * 200
foreach k 0 1 2 3
  let code = 0
  let weight = 1
  let n = 5 * $k
  foreach bit 0 1 2 3 4
    let code = code + weight * (v(trim$&n)[index] gt 0.9)
    let weight = 2 * weight
    let n = n + 1
  end
  echo demo_trim $k: $&code
end
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let code = code + weight * (v(delay$bit)[index] gt 0.9)
  let weight = 2 * weight
end
echo demo_delay: $&code
foreach k 0 1 2 3
  let n = 2 * $k
  let m = n + 1
  let code = (v(range$&n)[index] gt 0.9) + 2 * (v(range$&m)[index] gt 0.9)
  echo demo_range $k: $&code
end
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let code = code + weight * (v(status$bit)[index] gt 0.9)
  let weight = 2 * weight
end
echo demo_status: $&code
.endc
.end
