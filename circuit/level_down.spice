* ---------------------------------------------------------------------------
* level_down.spice  AVDD to DVDD level shifter, non-inverting
* ---------------------------------------------------------------------------

.subckt level_down in out dvdd avss

* Both stages run on DVDD from thick-oxide devices. The first one takes the
* AVDD-level input on its gates, so with the input high its PMOS sees a
* positive Vgs of up to 2.5 V and stays hard off.
xin_p   mid    in     dvdd   dvdd  sg13_hv_pmos w=2u   l=0.4u        ; 13 uA at Vsg 1.08 V, slow_cold
xin_n   mid    in     avss   avss  sg13_hv_nmos w=1u   l=0.45u

xout_p  out    mid    dvdd   dvdd  sg13_hv_pmos w=2u   l=0.4u        ; one standard-cell input plus wire
xout_n  out    mid    avss   avss  sg13_hv_nmos w=1u   l=0.45u

.ends level_down
