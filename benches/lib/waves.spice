* Waveform export
* Writes the nets that the post scripts read, with each threshold code summed from its bits.
let scale = v(VDD)
let clk = v(CLK)
let track = v(xq.TRACK)
let vin = v(VIN)
let vcm = v(VCM)
let d2 = v(D2)
let d1 = v(D1)
let d0 = v(D0)
let t1 = (v(T1_0) + 2*v(T1_1) + 4*v(T1_2) + 8*v(T1_3) + 16*v(T1_4))/scale
let t2 = (v(T2_0) + 2*v(T2_1) + 4*v(T2_2) + 8*v(T2_3) + 16*v(T2_4))/scale
let t3 = (v(T3_0) + 2*v(T3_1) + 4*v(T3_2) + 8*v(T3_3) + 16*v(T3_4))/scale
let t4 = (v(T4_0) + 2*v(T4_1) + 4*v(T4_2) + 8*v(T4_3) + 16*v(T4_4))/scale
let t5 = (v(T5_0) + 2*v(T5_1) + 4*v(T5_2) + 8*v(T5_3) + 16*v(T5_4))/scale
let t6 = (v(T6_0) + 2*v(T6_1) + 4*v(T6_2) + 8*v(T6_3) + 16*v(T6_4))/scale
let t7 = (v(T7_0) + 2*v(T7_1) + 4*v(T7_2) + 8*v(T7_3) + 16*v(T7_4))/scale
set wr_singlescale
set wr_vecnames
wrdata waves.txt clk track vin vcm d2 d1 d0 t1 t2 t3 t4 t5 t6 t7
