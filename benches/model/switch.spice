* model: switch on-resistance and static current of one slice, body bias 0 and code 15
.include "@HEADER@"
@CONDITIONS@
.include "@ROOT@/spice/slice.spice"
.option num_threads=1
.param itest=@ITEST@
.param vbb=@VBB@
.param vdd_low={vdd-0.2}
.param itest_low={itest*vdd_low/vdd} $ same share of the supply

* CONDITIONS
* Each slice has its own supply. up: LO high, so the PMOS holds the bottom plate at vdd.
* down: LO low, so the NMOS holds it at ground. The loaded copies carry a quarter to all of the test
* current, and the idle ones give the static current.
Vdd_nom sup_nom 0 {vdd} $ wells at their rails
Rdd_nom sup_nom vdd_nom 0.2
Vdd_low sup_low 0 {vdd_low} $ wells at their rails
Rdd_low sup_low vdd_low 0.2
Vdd_fbb sup_fbb 0 {vdd}
Rdd_fbb sup_fbb vdd_fbb 0.2
Vpw_fbb pw_fbb 0 {vbb}
Rpw_fbb pw_fbb vpw_fbb 100
Vnw_fbb nw_fbb 0 {vdd-vbb}
Rnw_fbb nw_fbb vnw_fbb 100

* SLICES
Vs_up_idle_nom vdd_nom s_up_idle_nom 0
Xup_idle_nom vdd_nom vdd_nom out_up_idle_nom s_up_idle_nom 0 0 vdd_nom slice
Xup_load1_nom vdd_nom vdd_nom out_up_load1_nom vdd_nom 0 0 vdd_nom slice
Iup_load1_nom out_up_load1_nom 0 {0.25*itest}
Xup_load2_nom vdd_nom vdd_nom out_up_load2_nom vdd_nom 0 0 vdd_nom slice
Iup_load2_nom out_up_load2_nom 0 {0.5*itest}
Xup_load3_nom vdd_nom vdd_nom out_up_load3_nom vdd_nom 0 0 vdd_nom slice
Iup_load3_nom out_up_load3_nom 0 {0.75*itest}
Xup_load4_nom vdd_nom vdd_nom out_up_load4_nom vdd_nom 0 0 vdd_nom slice
Iup_load4_nom out_up_load4_nom 0 {1.0*itest}
Vs_down_idle_nom vdd_nom s_down_idle_nom 0
Xdown_idle_nom 0 vdd_nom out_down_idle_nom s_down_idle_nom 0 0 vdd_nom slice
Xdown_load1_nom 0 vdd_nom out_down_load1_nom vdd_nom 0 0 vdd_nom slice
Idown_load1_nom 0 out_down_load1_nom {0.25*itest}
Xdown_load2_nom 0 vdd_nom out_down_load2_nom vdd_nom 0 0 vdd_nom slice
Idown_load2_nom 0 out_down_load2_nom {0.5*itest}
Xdown_load3_nom 0 vdd_nom out_down_load3_nom vdd_nom 0 0 vdd_nom slice
Idown_load3_nom 0 out_down_load3_nom {0.75*itest}
Xdown_load4_nom 0 vdd_nom out_down_load4_nom vdd_nom 0 0 vdd_nom slice
Idown_load4_nom 0 out_down_load4_nom {1.0*itest}

Vs_up_idle_low vdd_low s_up_idle_low 0
Xup_idle_low vdd_low vdd_low out_up_idle_low s_up_idle_low 0 0 vdd_low slice
Xup_load1_low vdd_low vdd_low out_up_load1_low vdd_low 0 0 vdd_low slice
Iup_load1_low out_up_load1_low 0 {0.25*itest_low}
Xup_load2_low vdd_low vdd_low out_up_load2_low vdd_low 0 0 vdd_low slice
Iup_load2_low out_up_load2_low 0 {0.5*itest_low}
Xup_load3_low vdd_low vdd_low out_up_load3_low vdd_low 0 0 vdd_low slice
Iup_load3_low out_up_load3_low 0 {0.75*itest_low}
Xup_load4_low vdd_low vdd_low out_up_load4_low vdd_low 0 0 vdd_low slice
Iup_load4_low out_up_load4_low 0 {1.0*itest_low}
Vs_down_idle_low vdd_low s_down_idle_low 0
Xdown_idle_low 0 vdd_low out_down_idle_low s_down_idle_low 0 0 vdd_low slice
Xdown_load1_low 0 vdd_low out_down_load1_low vdd_low 0 0 vdd_low slice
Idown_load1_low 0 out_down_load1_low {0.25*itest_low}
Xdown_load2_low 0 vdd_low out_down_load2_low vdd_low 0 0 vdd_low slice
Idown_load2_low 0 out_down_load2_low {0.5*itest_low}
Xdown_load3_low 0 vdd_low out_down_load3_low vdd_low 0 0 vdd_low slice
Idown_load3_low 0 out_down_load3_low {0.75*itest_low}
Xdown_load4_low 0 vdd_low out_down_load4_low vdd_low 0 0 vdd_low slice
Idown_load4_low 0 out_down_load4_low {1.0*itest_low}

Vs_up_idle_fbb vdd_fbb s_up_idle_fbb 0
Xup_idle_fbb vdd_fbb vdd_fbb out_up_idle_fbb s_up_idle_fbb 0 vpw_fbb vnw_fbb slice
Xup_load1_fbb vdd_fbb vdd_fbb out_up_load1_fbb vdd_fbb 0 vpw_fbb vnw_fbb slice
Iup_load1_fbb out_up_load1_fbb 0 {0.25*itest}
Xup_load2_fbb vdd_fbb vdd_fbb out_up_load2_fbb vdd_fbb 0 vpw_fbb vnw_fbb slice
Iup_load2_fbb out_up_load2_fbb 0 {0.5*itest}
Xup_load3_fbb vdd_fbb vdd_fbb out_up_load3_fbb vdd_fbb 0 vpw_fbb vnw_fbb slice
Iup_load3_fbb out_up_load3_fbb 0 {0.75*itest}
Xup_load4_fbb vdd_fbb vdd_fbb out_up_load4_fbb vdd_fbb 0 vpw_fbb vnw_fbb slice
Iup_load4_fbb out_up_load4_fbb 0 {1.0*itest}
Vs_down_idle_fbb vdd_fbb s_down_idle_fbb 0
Xdown_idle_fbb 0 vdd_fbb out_down_idle_fbb s_down_idle_fbb 0 vpw_fbb vnw_fbb slice
Xdown_load1_fbb 0 vdd_fbb out_down_load1_fbb vdd_fbb 0 vpw_fbb vnw_fbb slice
Idown_load1_fbb 0 out_down_load1_fbb {0.25*itest}
Xdown_load2_fbb 0 vdd_fbb out_down_load2_fbb vdd_fbb 0 vpw_fbb vnw_fbb slice
Idown_load2_fbb 0 out_down_load2_fbb {0.5*itest}
Xdown_load3_fbb 0 vdd_fbb out_down_load3_fbb vdd_fbb 0 vpw_fbb vnw_fbb slice
Idown_load3_fbb 0 out_down_load3_fbb {0.75*itest}
Xdown_load4_fbb 0 vdd_fbb out_down_load4_fbb vdd_fbb 0 vpw_fbb vnw_fbb slice
Idown_load4_fbb 0 out_down_load4_fbb {1.0*itest}

.tran 10p 2n

.control
set num_threads=1
run

* BOTTOM-PLATE VOLTAGES AND STATIC CURRENTS AT THE END
meas tran v_up_idle_nom find v(out_up_idle_nom) at=2n
meas tran v_up_load1_nom find v(out_up_load1_nom) at=2n
meas tran v_up_load2_nom find v(out_up_load2_nom) at=2n
meas tran v_up_load3_nom find v(out_up_load3_nom) at=2n
meas tran v_up_load4_nom find v(out_up_load4_nom) at=2n
meas tran i_up_nom find i(vs_up_idle_nom) at=2n
meas tran v_down_idle_nom find v(out_down_idle_nom) at=2n
meas tran v_down_load1_nom find v(out_down_load1_nom) at=2n
meas tran v_down_load2_nom find v(out_down_load2_nom) at=2n
meas tran v_down_load3_nom find v(out_down_load3_nom) at=2n
meas tran v_down_load4_nom find v(out_down_load4_nom) at=2n
meas tran i_down_nom find i(vs_down_idle_nom) at=2n
meas tran v_up_idle_low find v(out_up_idle_low) at=2n
meas tran v_up_load1_low find v(out_up_load1_low) at=2n
meas tran v_up_load2_low find v(out_up_load2_low) at=2n
meas tran v_up_load3_low find v(out_up_load3_low) at=2n
meas tran v_up_load4_low find v(out_up_load4_low) at=2n
meas tran i_up_low find i(vs_up_idle_low) at=2n
meas tran v_down_idle_low find v(out_down_idle_low) at=2n
meas tran v_down_load1_low find v(out_down_load1_low) at=2n
meas tran v_down_load2_low find v(out_down_load2_low) at=2n
meas tran v_down_load3_low find v(out_down_load3_low) at=2n
meas tran v_down_load4_low find v(out_down_load4_low) at=2n
meas tran i_down_low find i(vs_down_idle_low) at=2n
meas tran v_up_idle_fbb find v(out_up_idle_fbb) at=2n
meas tran v_up_load1_fbb find v(out_up_load1_fbb) at=2n
meas tran v_up_load2_fbb find v(out_up_load2_fbb) at=2n
meas tran v_up_load3_fbb find v(out_up_load3_fbb) at=2n
meas tran v_up_load4_fbb find v(out_up_load4_fbb) at=2n
meas tran i_up_fbb find i(vs_up_idle_fbb) at=2n
meas tran v_down_idle_fbb find v(out_down_idle_fbb) at=2n
meas tran v_down_load1_fbb find v(out_down_load1_fbb) at=2n
meas tran v_down_load2_fbb find v(out_down_load2_fbb) at=2n
meas tran v_down_load3_fbb find v(out_down_load3_fbb) at=2n
meas tran v_down_load4_fbb find v(out_down_load4_fbb) at=2n
meas tran i_down_fbb find i(vs_down_idle_fbb) at=2n
.endc
.end
