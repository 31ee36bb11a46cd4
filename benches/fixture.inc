* supplies and references, each through its source impedance
* the deck sets supply_start to 0 for a 1 us supply ramp, or 1 for supplies already up,
* and mid_step (V) at mid_step_time for a step of the mid-rail reference with the inputs stacked on it

Vsupply vdd_source 0 pwl(0 {supply_start*vdd} 1u {vdd})
Rsupply vdd_source vdd 1
Vlogic vddl_source 0 pwl(0 {supply_start*vddl} 1u {vddl})
Rlogic vddl_source vddl 1

Vmid vmid_source 0 pwl(0 {supply_start*vdd/2} 1u {vdd/2} {mid_step_time} {vdd/2} {mid_step_time+10n} {vdd/2+mid_step})
Rmid vmid_source vmid 500

Vfs vfs_source vmid_source pwl(0 {supply_start*vdd/4} 1u {vdd/4})
Rfs vfs_source vfs 1k

Ibias 0 ibias 10u
Rbias ibias 0 10meg
Cbias ibias 0 1p
