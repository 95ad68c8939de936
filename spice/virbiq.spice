* ============================================================================
* virbiq.spice  virbiq top, log-domain low-pass biquad
* ============================================================================

.subckt virbiq vdd vss vddd iref inp inn outp outn tp tn code4 code3 code2 code1 code0 pd test_en clk_test

* test logic and level shifters
xtc    clk_test test_en pd sq test_on vddd vss  virbiq_testctl
xctl   vdd vddd vss code4 code3 code2 code1 code0 pd test_en sq test_on
+      b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b pdh pdhb tenh tenhb sqh sqhb tonh tonhb holdh holdhb ready
+      virbiq_ctrl

* bias and tuning
xbias  vdd vss iref pdh pdhb holdh holdhb tonh tonhb sqh sqhb inp inn qa qb idref irep vco vct xp xn yp yn ready qc
+      virbiq_bias
xdac   vdd vss idref b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b holdh holdhb
+      gup gun gxp gxn gyp gyn qc irep inp inn xrp xrn yp yn qa
+      virbiq_dac

* filter core
xlog   vss inp inn                                       virbiq_log
xint1  vdd vss inp inn xp xn yp yn gup gun gyp gyn vct     virbiq_int1
xint2  vdd vss xp xn yp yn gxp gxn xrp xrn vct vco     virbiq_int2
xqfb   vdd vss qa qb qc yp yn vct                        virbiq_qfb
xout   vdd vss yp yn outp outn tp tn vco tenh tenhb      virbiq_out

.ends virbiq
