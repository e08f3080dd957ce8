* trim: wake-up and offset trim with the LO inputs low, cosim sequencer
* ------------------------------------------------------------------
* trim.spice   wake-up time and offset before and after trim
* ------------------------------------------------------------------
.include common/trim_body.spice
.end
