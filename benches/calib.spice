* whole circuit in its calibration loop: supplies, clock, reset, bias, sequencer, load
* needs .param tref (reference period) and rng (1: 10 us range) from the deck

.include $ROOT/spice/tw_core.spice
.include $ROOT/spice/tw_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk={tref/32}
* reset is held for four clock cycles, so the sequencer's flops see clock edges
* in reset: an asynchronous reset that is low from time 0 gives no edge in Icarus
.param trelease={4*tclk}

* the reference period as a node, so the record carries it
vtref tref 0 {tref}

* supplies: vdd and vddd pins of the macro, the bias source and the logic apart.
* They ramp up from 0 V, so the run starts from a trivial operating point: the
* loop's floating capacitors and the Schmitt trigger leave the full one singular.
.param tramp=0.5u
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddd vddd 0 pwl(0 0 {tramp} {vddd})
vbias bsup 0 pwl(0 0 {tramp} {vdd})
vdig vdig 0 pwl(0 0 {tramp} {vddd})
vvss vss 0 0

* bias current with a source impedance of 1 Gohm, arriving once the supply is up;
* a corner's own ibias parameter, repeated after the deck, overrides this one
.param ibias=1u
ibias bsup ibias pwl(0 0 {tramp} 0 {2*tramp} {ibias})
rbias bsup ibias 1g

* clock, reset and range through 1 kohm with 2 ns edges. The clock is an
* XSPICE square source, whose edges are temporary breakpoints: a pulse source's
* permanent ones cut the step tenfold at both ends of every edge. The clock node
* carries no capacitor: the sequencer in Icarus draws nothing from it, and a 5 fF
* load added about 14 time points to every edge through its truncation error.
aclk clkctl clks clkgen
vclkctl clkctl 0 0
.model clkgen square(cntl_array=[-1 1] freq_array=[{1/tclk} {1/tclk}] out_low=0 out_high={vddd}
+ duty_cycle=0.5 rise_time=2n fall_time=2n)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {trelease} 0 {trelease+2n} {vddd})
rrst rsts rst_n 1k
crst rst_n 0 5f
vrng rngs 0 {vddd*rng}
rrng rngs range 1k

* sequencer in Icarus
aadc [clk rst_n range dec cmp] [dclk drst drng ddec dcmp] adcb
aseq [dclk drst drng ddec dcmp] [drestart dprecharge dshare dcoarse dhold dcal dfast dlock dfail ddone] seq
adac [drestart dprecharge dshare dcoarse dhold dcal dfast dlock dfail ddone] [srestart sprecharge sshare scoarse shold scal sfast lock fail done] dacb
* one threshold: a band between in_low and in_high reads as unknown, and
* 0 to x to 1 is two rising edges to the sequencer
.model adcb adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model dacb dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/calib_sequencer.vvp"]

* the sequencer's outputs through standard-cell buffers at vddd
xbrestart restart srestart vdig vss sg13g2_buf_2
xbprecharge precharge sprecharge vdig vss sg13g2_buf_2
xbshare share sshare vdig vss sg13g2_buf_2
xbcoarse coarse scoarse vdig vss sg13g2_buf_2
xbhold hold_reset shold vdig vss sg13g2_buf_2
xbcal cal scal vdig vss sg13g2_buf_2
xbfast fast sfast vdig vss sg13g2_buf_2

xdut vdd vss vddd ibias out restart precharge share coarse hold_reset cal fast dec cmp tw_analog

* the ADC's sampling capacitor
xcload out vss cap_cmim w=36u l=36u
