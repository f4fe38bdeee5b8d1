* Differential LNA behavioural model

* Two halves of model/dlna_half.va, half p between rfinp and rfoutp and half n between rfinn and
* rfoutn, both on the one lowgain pin. A differential drive gives half n the inverted signal of half
* p, so the differential and common-mode behaviour come out of the two halves. The deck that places
* dlna_model defines the card dlna_half_fit (a .model of type dlna_half with the lines that
* model/dlna_fit.py writes) and loads the compiled model with pre_osdi. The model needs no vcc or
* gnd pin, and lowgain draws no current.
.subckt dlna_model rfinp rfinn rfoutp rfoutn lowgain
Nhalfp rfinp rfoutp lowgain dlna_half_fit
Nhalfn rfinn rfoutn lowgain dlna_half_fit
.ends dlna_model
