* Made-up binned model file for the bin reader's tests of wingspan-sizer; it loads in no simulator.
.subckt  made_up_nfet  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mmade_up_nfet  d g s b made_up_model l = {l} w = {w} nf = {nf}
.ends made_up_nfet

.model made_up_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 1E-6
+ wmax = 1E-4 version = 4.5

.model made_up_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 2E-6 wmin = 1E-6
+ wmax = 1E-4 version = 4.5

* A bin at another W, which a table at W 5 um must not take
.model made_up_model.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 2E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5

.include models_fet_long.spice
