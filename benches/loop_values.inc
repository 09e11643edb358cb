* loop values printed by model/loop_design.py --k-int 800 --k-prop 350 --i-int 20 --i-prop 48
.param kint=8e+08 kprop=3.5e+08 iint=2e-05 iprop=4.8e-05
.param rp=10673.3 cint=5.97156e-11 cp=1.7417e-12 nfb=20
