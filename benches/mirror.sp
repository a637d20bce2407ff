mirror copy bench

* mirror under test
Xdut in out1 0 0 mirror_nmos_w2_l2_nf2_top_1x4_rows1_dummies1_ring_w0p3

* input bias
* 20 uA keeps the unit in strong inversion, where a threshold offset moves the copy less than near threshold.
Iin 0 in 20u

* output drain at the input's drain voltage
Eout out1 0 in 0 1

.control
op

* ratio and copy error
let ratio_out1 = -i(Eout) / @Iin[dc]
let error_out1_pct = 100 * (ratio_out1 / 4 - 1)
let copy_error_pct = abs(error_out1_pct)
print ratio_out1 error_out1_pct copy_error_pct
.endc

.end
