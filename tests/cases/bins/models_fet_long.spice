* Made-up long-channel bins of made_up_model, included by models_fet.spice.
.model made_up_model.4 nmos
+ level = 54 lmin = 2E-6 lmax = 2.02E-5 wmin = 1E-6
+ wmax = 1E-4 version = 4.5
