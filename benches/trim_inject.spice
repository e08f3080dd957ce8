* trim_inject: trim of known offsets injected at the TIA inputs, cosim sequencer
* ------------------------------------------------------------------
* trim_inject.spice   trim of known injected offsets
* ------------------------------------------------------------------
.include common/trim_body.spice

* ------------------------------------------------------------------
* Injected offsets
* ------------------------------------------------------------------
* A 29 kohm kit resistor from a DC source to one input of each TIA draws
* a current that the TIA turns into an output offset of about inject_mv,
* positive on I and negative on Q. The 0.7 V centre is the design input
* common mode, so the injected offset moves a little with vcm at each
* corner; the figures read the real offset before trim.
*
* The resistor is about 9 x Rf, so the source stays 0.55 V from the input
* at 60 mV. The DAC's single-ended current moves the TIA input common mode
* by up to about 30 mV during the search, which then moves the injected
* current by about 6%, inside the 2 LSB that the trim measure allows
* between the step it predicts from the first trial and the final offset.
.param inject_mv=20 rinj=29.2e3 rf=3.2e3
.param inject={inject_mv}
.param vinj_i={0.7 + 1e-3 * inject * rinj / rf}
.param vinj_q={0.7 - 1e-3 * inject * rinj / rf}
vinj_i inj_i 0 {vinj_i}
vinj_q inj_q 0 {vinj_q}
xrinj_i inj_i xdut.ip 0 sky130_fd_pr__res_high_po w=0.35 l=28.4
xrinj_q inj_q xdut.qp 0 sky130_fd_pr__res_high_po w=0.35 l=28.4
.end
