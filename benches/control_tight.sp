* the convergence check: chgtol halved and reltol a tenth of the normal control
.option chgtol=1.5e-18 reltol=1e-4
