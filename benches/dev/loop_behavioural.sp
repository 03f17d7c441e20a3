holdpll behavioural loop, development only
* Not the transistor loop and never judged: ideal pump, oscillator and divider that only check the loop
* parameters and the loop bench measurements before the blocks exist.
.param vdd=1.8 fref=100e6 nratio=8 icp=40u kvco=208e6 f0=0.8e9 vpre=0.85
.options method=trap
Vdd vdd 0 {vdd}
* reference, 2 ns late against the oscillator
Vref ref 0 pulse(0 {vdd} 2.5n 50p 50p 4.95n 10n)
* oscillator phase in cycles, divided output
Bfreq 0 ph i = {f0} + {kvco}*(v(vctrl)-{vpre})
Cph ph 0 1 IC=0
Bfb fb 0 v = {vdd}*(0.5 + 0.5*tanh(20*sin(6.283185307*v(ph)/{nratio})))
Bout clk 0 v = {vdd}*(0.5 + 0.5*tanh(20*sin(6.283185307*v(ph))))
* three-state PFD
Aadc [ref fb] [dref dfb] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
Ahigh dhigh pullup1
.model pullup1 d_pullup
Aup dhigh dref dnull drst dup dupb ff
Adn dhigh dfb dnull drst ddn ddnb ff
Anull dnull pulldn
.model pulldn d_pulldown
.model ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p)
Aand [dup ddn] drst andd
.model andd d_and(rise_delay=250p fall_delay=250p)
Adac [dup ddn] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
* pump and filter
Bcp 0 vctrl i = {icp}*(v(up) - v(dn))/1.8
R1 vctrl vc1 21k
C1 vc1 0 11p
C2 vctrl 0 0.45p
.ic v(vctrl)={vpre} v(vc1)={vpre}
.tran 20p 3u 0 25p uic
.control
set num_threads=1
save v(ref) v(fb) v(vctrl) v(clk)
run
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl) v(clk)
.endc
.end
