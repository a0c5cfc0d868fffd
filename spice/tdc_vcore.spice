* tdc_vcore: drawn Vernier core, slow and fast cells interleaved in one row over their arbiters
.subckt tdc_vcore VDDA VSSA HEADS HEADF VPS VPF ENS S1 S2 S3 S4 F1 F2 F3 F4 ARB0 ARB1 ARB2 ARB3

* end dummies
* Their input is held low and their source gate sits at VDDA, so they never fire and draw no
* starving current. They only give s1 and f4 the same neighbours as the inner cells.
xdl VDDA VSSA VSSA dummy_left VDDA tdc_vcell
xdr VDDA VSSA VSSA dummy_right VDDA tdc_vcell

* slow loop
xs1 VDDA VSSA HEADS S1 VPS tdc_vcell
xs2 VDDA VSSA S1 S2 VPS tdc_vcell
xs3 VDDA VSSA S2 S3 VPS tdc_vcell
xs4 VDDA VSSA S3 S4 VPS tdc_vcell

* fast loop
xf1 VDDA VSSA HEADF F1 VPF tdc_vcell
xf2 VDDA VSSA F1 F2 VPF tdc_vcell
xf3 VDDA VSSA F2 F3 VPF tdc_vcell
xf4 VDDA VSSA F3 F4 VPF tdc_vcell

* arbiters, one under each pair
xa1 VDDA VSSA S1 F1 ENS ARB0 tdc_arbiter
xa2 VDDA VSSA S2 F2 ENS ARB1 tdc_arbiter
xa3 VDDA VSSA S3 F3 ENS ARB2 tdc_arbiter
xa4 VDDA VSSA S4 F4 ENS ARB3 tdc_arbiter
.ends
