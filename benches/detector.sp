Lilkeep VDDP detector trip points

* Supply and VDDP ramp
* VDDP rises from 0 to VDD and falls back, each over 64 us, through 50 Ohm (the header)
* into the 2 pF of its decoupling. Through 500 Ohm the kick of 40 detectors switching
* together once turned one back for 5 ns at ff_hot. Ramps of 1 us read the hysteresis at ss_cold 0.09 VDD high, because
* the long NMOS stack is slow, and 16 us still 0.005 VDD high. The time step is bounded by
* the ramp, so the slow ramp costs no more than a fast one.
.param tramp=64u thold=100n
Vdd vdd 0 {vdd}
Vvddp vddp_source 0 pwl(0 0 {thold} 0 {thold+tramp} {vdd} {2*thold+tramp} {vdd} {2*thold+2*tramp} 0 {3*thold+2*tramp} 0)
Rvddp vddp_source vddp 50
Cvddp vddp 0 2p

* Detectors, each its own mismatch draw
* Each output carries the load that it has in the macro, the isolation NAND2 and 2 fF
* of wire, about 3 fF in all.
Xdetector0 vddp ok0 vdd 0 lk_detector
Cok0 ok0 0 3f
Xdetector1 vddp ok1 vdd 0 lk_detector
Cok1 ok1 0 3f
Xdetector2 vddp ok2 vdd 0 lk_detector
Cok2 ok2 0 3f
Xdetector3 vddp ok3 vdd 0 lk_detector
Cok3 ok3 0 3f
Xdetector4 vddp ok4 vdd 0 lk_detector
Cok4 ok4 0 3f
Xdetector5 vddp ok5 vdd 0 lk_detector
Cok5 ok5 0 3f
Xdetector6 vddp ok6 vdd 0 lk_detector
Cok6 ok6 0 3f
Xdetector7 vddp ok7 vdd 0 lk_detector
Cok7 ok7 0 3f
Xdetector8 vddp ok8 vdd 0 lk_detector
Cok8 ok8 0 3f
Xdetector9 vddp ok9 vdd 0 lk_detector
Cok9 ok9 0 3f
Xdetector10 vddp ok10 vdd 0 lk_detector
Cok10 ok10 0 3f
Xdetector11 vddp ok11 vdd 0 lk_detector
Cok11 ok11 0 3f
Xdetector12 vddp ok12 vdd 0 lk_detector
Cok12 ok12 0 3f
Xdetector13 vddp ok13 vdd 0 lk_detector
Cok13 ok13 0 3f
Xdetector14 vddp ok14 vdd 0 lk_detector
Cok14 ok14 0 3f
Xdetector15 vddp ok15 vdd 0 lk_detector
Cok15 ok15 0 3f
Xdetector16 vddp ok16 vdd 0 lk_detector
Cok16 ok16 0 3f
Xdetector17 vddp ok17 vdd 0 lk_detector
Cok17 ok17 0 3f
Xdetector18 vddp ok18 vdd 0 lk_detector
Cok18 ok18 0 3f
Xdetector19 vddp ok19 vdd 0 lk_detector
Cok19 ok19 0 3f
Xdetector20 vddp ok20 vdd 0 lk_detector
Cok20 ok20 0 3f
Xdetector21 vddp ok21 vdd 0 lk_detector
Cok21 ok21 0 3f
Xdetector22 vddp ok22 vdd 0 lk_detector
Cok22 ok22 0 3f
Xdetector23 vddp ok23 vdd 0 lk_detector
Cok23 ok23 0 3f
Xdetector24 vddp ok24 vdd 0 lk_detector
Cok24 ok24 0 3f
Xdetector25 vddp ok25 vdd 0 lk_detector
Cok25 ok25 0 3f
Xdetector26 vddp ok26 vdd 0 lk_detector
Cok26 ok26 0 3f
Xdetector27 vddp ok27 vdd 0 lk_detector
Cok27 ok27 0 3f
Xdetector28 vddp ok28 vdd 0 lk_detector
Cok28 ok28 0 3f
Xdetector29 vddp ok29 vdd 0 lk_detector
Cok29 ok29 0 3f
Xdetector30 vddp ok30 vdd 0 lk_detector
Cok30 ok30 0 3f
Xdetector31 vddp ok31 vdd 0 lk_detector
Cok31 ok31 0 3f
Xdetector32 vddp ok32 vdd 0 lk_detector
Cok32 ok32 0 3f
Xdetector33 vddp ok33 vdd 0 lk_detector
Cok33 ok33 0 3f
Xdetector34 vddp ok34 vdd 0 lk_detector
Cok34 ok34 0 3f
Xdetector35 vddp ok35 vdd 0 lk_detector
Cok35 ok35 0 3f
Xdetector36 vddp ok36 vdd 0 lk_detector
Cok36 ok36 0 3f
Xdetector37 vddp ok37 vdd 0 lk_detector
Cok37 ok37 0 3f
Xdetector38 vddp ok38 vdd 0 lk_detector
Cok38 ok38 0 3f
Xdetector39 vddp ok39 vdd 0 lk_detector
Cok39 ok39 0 3f

* KLU for the 40 instances. A falling trip at sf_cold once stopped the run with 'timestep
* too small' at VDDP, and 1 TOhm from every node to ground lets it through with the same trips.
.option klu rshunt=1e12
.tran 2n {3*thold+2*tramp} 0 {tramp/200}

.control
set wr_singlescale
set wr_vecnames
run
wrdata detector.txt v(vddp) v(ok0) v(ok1) v(ok2) v(ok3) v(ok4) v(ok5) v(ok6) v(ok7) v(ok8) v(ok9) v(ok10) v(ok11) v(ok12) v(ok13) v(ok14) v(ok15) v(ok16) v(ok17) v(ok18) v(ok19) v(ok20) v(ok21) v(ok22) v(ok23) v(ok24) v(ok25) v(ok26) v(ok27) v(ok28) v(ok29) v(ok30) v(ok31) v(ok32) v(ok33) v(ok34) v(ok35) v(ok36) v(ok37) v(ok38) v(ok39)
.endc

.end
