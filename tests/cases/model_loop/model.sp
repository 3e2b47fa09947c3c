* ------------------------------------------------------------------------------
* model.sp  --  fitted model with unequal detector timings
* ------------------------------------------------------------------------------
.param fit_vdd            = 0.665
.param fit_vmid           = 0.3325
.param fit_f0  = 7.154000e+09 fit_k0  = 4.100000e+09
.param fit_blind_fast     = 3.250000e-11
.param fit_blind_fallback = 3.550000e-11
.param fit_tres           = 4.226000e-11
.param fit_offset         = 1.000000e-12
.param fit_icp            = 3.873000e-05
