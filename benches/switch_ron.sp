switch_ron bench: one cell switch on a boosted 150 fF line, level staircase
* ============================================================================
* switch_ron.sp   on-resistance of a cell switch with its gate boosted
* ============================================================================
* vdd_drv comes up at 0 ns and the booster fires at 25 ns and holds. From 40 ns
* the passed level steps through k*vdd/16, k = 0..16, for 20 ns a step, and 5 mV
* across the switch gives its resistance at the end of every step.

.csparam supply={vdd}

* ---------------------------------------------------------------- supplies ---
Vvdd     vdd      0  {vdd}
Vdrv     vdd_drv  0  pwl 0 0 1n {vdd}
Viso     iso_b    0  {vdd}

* ------------------------------------------------------------------- booster ---
Vseq     seq      0  pwl 0 0 25n 0 25.1n {vdd}
Rseq     seq      in 2k
Xphase   in  iso_b  fire  vdd  vdd_drv  0  phase_driver drive=0.25
Xboost   fire  g  vdd  vdd_drv  0  booster units=19
Cline    g   0  150f

* ----------------------------------------------------------------- staircase ---
Vlevel   level    0  pwl 0 0
+ 60n {0*vdd/16} 60.1n {1*vdd/16}
+ 80n {1*vdd/16} 80.1n {2*vdd/16}
+ 100n {2*vdd/16} 100.1n {3*vdd/16}
+ 120n {3*vdd/16} 120.1n {4*vdd/16}
+ 140n {4*vdd/16} 140.1n {5*vdd/16}
+ 160n {5*vdd/16} 160.1n {6*vdd/16}
+ 180n {6*vdd/16} 180.1n {7*vdd/16}
+ 200n {7*vdd/16} 200.1n {8*vdd/16}
+ 220n {8*vdd/16} 220.1n {9*vdd/16}
+ 240n {9*vdd/16} 240.1n {10*vdd/16}
+ 260n {10*vdd/16} 260.1n {11*vdd/16}
+ 280n {11*vdd/16} 280.1n {12*vdd/16}
+ 300n {12*vdd/16} 300.1n {13*vdd/16}
+ 320n {13*vdd/16} 320.1n {14*vdd/16}
+ 340n {14*vdd/16} 340.1n {15*vdd/16}
+ 360n {15*vdd/16} 360.1n {16*vdd/16}
Vdelta   drain    level  5m
Vsense   source   level  0

* ------------------------------------------------------------ switch on test ---
Xswitch  drain  g  source  0  sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

.control
tran 10p 380n

* resistance at the end of each step
let ron = vector(17)
let k = 0
repeat 17
  let t_sample = 59n + 20n*k
  meas tran i_step find i(Vsense) at=$&t_sample > /dev/null
  meas tran v_step find v(source) at=$&t_sample > /dev/null
  let expected = k*supply/16
  if abs(v_step - expected) > 1m
    echo "error: step $&k level is wrong, the staircase is not as built"
    quit 1
  end
  if i_step <= 0
    echo "error: no current through the switch at step $&k"
    quit 1
  end
  let ron[k] = 5m/i_step/1k
  let k = k + 1
end

let ron_max_kohm = vecmax(ron[0,15])
let ron_vdd_kohm = ron[16]
print ron_max_kohm ron_vdd_kohm
.endc
.end
