* loop values printed by model/loop_design.py --k-int 880 --k-prop 305 --i-int 21.2 --i-prop 48.2
.param kint=8.8e+08 kprop=3.05e+08 iint=2.12e-05 iprop=4.82e-05
.param rp=12197.2 cint=6.96284e-11 cp=1.5241e-12 nfb=20
