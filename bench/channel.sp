* Forlock whole channel, counter co-simulated in Icarus
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/forlock_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* Both supplies ramp up in 10 us, as at power-up. ngspice finds no operating
* point at full supply for the pseudo-resistor legs, so the run starts from zero.
Vavdd avdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})

* SENSORS
* The active sensor steps by 0.05% (50 Ohm) while ref is high, so its node
* moves 0.5 mV in phase with ref. The modulation source is with the clocks below.
Rsense_a ina sense_a r='100k*(1+0.0005*v(modulation))'
Vsense_a sense_a 0 0
Rsense_b inb sense_b 100k
Vsense_b sense_b 0 0

* TUNING CURRENT
Itune 0 itune 1n

* STATIC PINS
* 40 dB. init is held high for the first 0.4 ms, so every CB starts discharged,
* and falls in four pieces like the clock edges.
XRgain1 gain1 0 0 rppd w=1u l=38u b=0
XRgain0 gain0 0 0 rppd w=1u l=38u b=0
Vinit init_source 0 pwl(0 0 10u {vdd} 0.4m {vdd} 0.400025m {0.75*vdd} 0.40005m {0.5*vdd} 0.400075m {0.25*vdd} 0.4001m 0)
XRinit init_source init 0 rppd w=1u l=38u b=0

* CLOCK, RESET, REFERENCE AND MODULATION
* clk falls at 0.5 ms and every 0.5 ms after, so ref rises at 1.0 ms on a falling
* edge. The sources are written out edge by edge, each 100 ns edge in four pieces:
* on one straight ramp the solver's step grew to 40 ns, across the input
* inverters' switching point, and runs stopped there with a nan iterate.
.include $ROOT/bench/channel_sources.inc
XRclk clk_source clk 0 rppd w=1u l=3.6u b=0
XRrst rst_source rst_n 0 rppd w=1u l=3.6u b=0
XRref ref_source ref 0 rppd w=1u l=3.6u b=0

* CHANNEL
Xchannel ina inb itune gain1 gain0 init clk rst_n chop up down avdd dvdd 0 forlock_channel

* COUNTER
* Counter input pins are flop inputs of the 1.2 V cells, about 3 fF each.
XCclk clk 0 cparasitic c=3f
XCrst rst_n 0 cparasitic c=3f
XCref ref 0 cparasitic c=3f
XCup up 0 cparasitic c=3f
XCdown down 0 cparasitic c=3f
Acounter_in [clk rst_n ref up down] [dclk drst dref dup ddown] counter_input
.model counter_input adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
Acounter [dclk drst dref dup ddown]
+ [dchop dvalid dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lockin_counter_cosim.vvp"]
Acounter_out [dchop dvalid dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [chop_cell valid c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] counter_output
.model counter_output dac_bridge out_low=0 out_high={dvdd} t_rise=1n t_fall=1n
* chop leaves the counter through a real 1.2 V output cell.
Xchop_driver chop chop_cell dvdd 0 sg13g2_buf_2

* The run starts from zero supplies with uic, because ngspice finds no
* operating point for the whole. Looser settings than trtol=1 and the
* project's reltol stopped at clock edges.
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vavdd) i(vdvdd) i(vsense_a) i(vsense_b) v(valid) v(chop)
+ v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(xchannel.outp) v(xchannel.outn) v(xchannel.vint) v(up) v(down)
tran 5u 205m 0 10u uic
let charge_avdd = -integ(i(vavdd))
let charge_dvdd = -integ(i(vdvdd))
let charge_sense_a = integ(i(vsense_a))
let charge_sense_b = integ(i(vsense_b))
let output = v(xchannel.outp) - v(xchannel.outn)
let vint = v(xchannel.vint)
let chop = v(chop)
let valid = v(valid)
linearize charge_avdd charge_dvdd charge_sense_a charge_sense_b output vint chop valid
+ c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
wrdata channel.txt charge_avdd charge_dvdd charge_sense_a charge_sense_b output vint chop valid
+ c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
.endc
.end
