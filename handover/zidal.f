// handover/zidal.f -- the behavioural model and the controller RTL:
//   cd handover && iverilog -g2012 -f zidal.f ?-DUSE_POWER_PINS? <bench>.v
+incdir+.
zidal.v
../blocks/ctrl/ctrl.v
