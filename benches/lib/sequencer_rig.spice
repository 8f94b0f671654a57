* CLOCK AND CONTROL
* 10 MHz clock and 1.2 V controls through 50 ohm with 1 ns edges
Vclk  clk_src 0 pulse(0 {vddd} 20n 1n 1n 49n 100n)
Rclk  clk_src clk 50
Vrstn rstn_src 0 pwl(0 0 {trst} 0 {trst+1n} {vddd})
Rrstn rstn_src rst_n 50
Rreq  req_src reset_req 50
* TRIG_IN rests low. A bench that holds it high sets trig_level after this file.
.param trig_level=0
Vtrig trig_src 0 {trig_level}
Rtrig trig_src trig_in 50

* SEQUENCER
Xseq clk rst_n reset_req trip_lv trig_in tp0 tp1 rst_lv clamp_lv tpa0 tpa1 trig busy fault vddd 0 sequencer
+ delay={ndelay} hold={nhold} clamp={nclamp} blank={nblank}

* OPERATING POINT
* d_cosim gives 0 on its outputs at the operating point. RST_LV low would leave IN without a DC
* path, and CLAMP_LV, TPA0 and TPA1 would start away from their reset values. Bench switches hold
* all four at vddd there, as RST_N low does from the first nanosecond, and open at 1 ns.
Spor   rst_lv   vddd por 0 porswitch
Sclamp clamp_lv vddd por 0 porswitch
Stpa0  tpa0     vddd por 0 porswitch
Stpa1  tpa1     vddd por 0 porswitch
Vpor  por 0 pwl(0 1 1n 0)
.model porswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12
