* loop values printed by model/loop_design.py --k-int 880 --k-prop 305 --i-int 21.2 --i-prop 48.2 --settle 30
.param kint=8.8e+08 kprop=3.05e+08 iint=2.12e-05 iprop=4.82e-05
.param rp=12197.2 cint=6.96284e-11 cp=1.5241e-12 nfb=20
* preset pull: relative ring offset per ps of start error (fb late), the least largest error over the
* lock window, reference edges 30 to 39 (preset_aim)
.param pullps=-1.11397e-06
