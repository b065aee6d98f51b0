* =============================================================================
* vref_pair.spice    hv PMOS input pair, cross-quad halves and dummies
* =============================================================================

.subckt vref_pair vdda inn inp dn dp sn sp

* -----------------------------------------------------------------------------
* Inverting half (gate inn)
* -----------------------------------------------------------------------------
* Each half-device is w=20u l=2u: 80 um2 a side gives 0.7 mV sigma of Vth
* difference, and W/L = 20 a side keeps the pair near weak inversion, so Vsg
* stays low for the 0.77 V common mode at 2.3 V. Bulks sit on their own
* source, so the trim voltage across the pair sees no body effect.
xhn1  dn  inn  sn  sn  sg13_hv_pmos w=20u l=2u ng=1  ; quad A1
xhn2  dn  inn  sn  sn  sg13_hv_pmos w=20u l=2u ng=1  ; quad A2, diagonal

* -----------------------------------------------------------------------------
* Non-inverting half (gate inp)
* -----------------------------------------------------------------------------
xhp1  dp  inp  sp  sp  sg13_hv_pmos w=20u l=2u ng=1  ; quad B1
xhp2  dp  inp  sp  sp  sg13_hv_pmos w=20u l=2u ng=1  ; quad B2, diagonal

* -----------------------------------------------------------------------------
* Dummies
* -----------------------------------------------------------------------------
* One at each end of both rows, all terminals on vdda.
xdum1  vdda  vdda  vdda  vdda  sg13_hv_pmos w=20u l=2u ng=1  ; row 1 left
xdum2  vdda  vdda  vdda  vdda  sg13_hv_pmos w=20u l=2u ng=1  ; row 1 right
xdum3  vdda  vdda  vdda  vdda  sg13_hv_pmos w=20u l=2u ng=1  ; row 2 left
xdum4  vdda  vdda  vdda  vdda  sg13_hv_pmos w=20u l=2u ng=1  ; row 2 right

.ends vref_pair
