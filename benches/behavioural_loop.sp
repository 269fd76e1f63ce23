* ======================================================================
* behavioural_loop.sp  Behavioural WHIRL loop with a reference phase step
* ======================================================================
* The VCO and divider are one phase integrator of the planned gain, and
* the PFD is XSPICE flip-flops; pump and filter use the planned values.

.param icp=200u r1=19k c1=40p c2=1.33p kvco=70meg
.param fref=100meg ndiv=24 vlock=0.85 fstart=2.4g tstep=0.6u step=200p

* ---------------------------------------------------------------------
* Reference with a phase step
* ---------------------------------------------------------------------
Bref refa 0 V = tanh(20*sin(2*pi*(fref*time - fref*step*u(time-tstep))))

* ---------------------------------------------------------------------
* VCO and divide-by-24, as the divided phase away from fref*time
* ---------------------------------------------------------------------
Bfreq 0 xph I = ((fstart - ndiv*fref) + kvco*(v(vtune) - vlock))/ndiv
Cph xph 0 1
.ic v(xph)=0
Bdiv diva 0 V = tanh(20*sin(2*pi*(fref*time + v(xph))))

* ---------------------------------------------------------------------
* Tri-state PFD
* ---------------------------------------------------------------------
Aref [refa diva] [refd divd] bridge_in
.model bridge_in adc_bridge(in_low=-0.1 in_high=0.1 rise_delay=1p fall_delay=1p)
Aup one refd nil rst up upb dff
Adn one divd nil rst dn dnb dff
.model dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
Arst [up dn] rst and_delay
.model and_delay d_and(rise_delay=150p fall_delay=10p)
Aone one const_one
.model const_one d_pullup
Anil nil const_zero
.model const_zero d_pulldown
Aout [up dn] [upa dna] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)

* ---------------------------------------------------------------------
* Pump and filter
* ---------------------------------------------------------------------
Bcp 0 vtune I = icp*(v(upa) - v(dna))
Rz vtune nz {r1}
Cz nz 0 {c1}
Cp vtune 0 {c2}
.ic v(vtune)=0.85 v(nz)=0.85

.options method=trap reltol=1e-4 abstol=1e-12
.tran 4p 3u uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata behavioural_loop.txt v(refa) v(diva) v(vtune)
.endc
.end
