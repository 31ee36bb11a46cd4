* vd hold of the balance measurement: a level behind 1 kOhm and a meter, open until the control section closes it
Vhold_level hold_level 0 0
Rhold hold_level hold_node 1e15
Vhold_meter xcore.xcompensation.vd hold_node 0
