* First guess of the macro's operating point at zero sensor current, for benches that instantiate
* tia_open as xtia and start from an op: every resistor end on VREF, every control node at its logic
* level. The bench sets its own top nodes (IIN, OUT, VOUT) on VREF beside this.
.nodeset v(xtia.re0)={vdd/2} v(xtia.re1)={vdd/2} v(xtia.re2)={vdd/2} v(xtia.re3)={vdd/2}
+ v(xtia.re4)={vdd/2} v(xtia.re5)={vdd/2} v(xtia.re6)={vdd/2} v(xtia.re7)={vdd/2}

* Inner nodes of every string on VREF too, as no resistor carries current at zero. A string whose
* far end sits on an open gate hangs from IIN alone, and from nothing Newton can carry its inner
* nodes far past the rails, where the rhigh model leaves the matrix singular on some mismatch draws.
* The drawn array labels these nodes with the schematic's names, so they keep them in its extraction.
.nodeset v(xtia.xfb.r1_1)={vdd/2} v(xtia.xfb.r1_2)={vdd/2} v(xtia.xfb.r1_3)={vdd/2} v(xtia.xfb.r1_4)={vdd/2}
+ v(xtia.xfb.r2_a)={vdd/2} v(xtia.xfb.r2_b)={vdd/2} v(xtia.xfb.r3_a1)={vdd/2} v(xtia.xfb.r3_a2)={vdd/2}
+ v(xtia.xfb.r3_a3)={vdd/2} v(xtia.xfb.r3_b1)={vdd/2} v(xtia.xfb.r3_b2)={vdd/2} v(xtia.xfb.r3_b3)={vdd/2}
+ v(xtia.xfb.r4_1)={vdd/2} v(xtia.xfb.r4_2)={vdd/2} v(xtia.xfb.r4_3)={vdd/2}
+ v(xtia.xfb.r5_1)={vdd/2} v(xtia.xfb.r5_2)={vdd/2} v(xtia.xfb.r5_3)={vdd/2} v(xtia.xfb.r5_4)={vdd/2}
+ v(xtia.xfb.r5_5)={vdd/2} v(xtia.xfb.r6_1)={vdd/2} v(xtia.xfb.r6_2)={vdd/2} v(xtia.xfb.r6_3)={vdd/2}
+ v(xtia.xfb.r6_4)={vdd/2} v(xtia.xfb.r6_5)={vdd/2} v(xtia.xfb.r6_6)={vdd/2} v(xtia.xfb.r6_7)={vdd/2}
+ v(xtia.xfb.r7_1)={vdd/2} v(xtia.xfb.r7_2)={vdd/2} v(xtia.xfb.r7_3)={vdd/2} v(xtia.xfb.r7_4)={vdd/2}
+ v(xtia.xfb.r7_5)={vdd/2} v(xtia.xfb.r7_6)={vdd/2} v(xtia.xfb.r7_7)={vdd/2} v(xtia.xfb.r7_8)={vdd/2}
+ v(xtia.xfb.r7_9)={vdd/2}

* control levels, buffered and shifted
.nodeset v(xtia.iso_l)={vddd*(iso)} v(xtia.isoh)={vdd*(iso)} v(xtia.isoh_b)={vdd*(1-iso)}
+ v(xtia.park_l)={vddd*(park)} v(xtia.parkh)={vdd*(park)} v(xtia.parkh_b)={vdd*(1-park)}
+ v(xtia.tie_l)={vddd*(tie)} v(xtia.tieh)={vdd*(tie)} v(xtia.tieh_b)={vdd*(1-tie)} v(xtia.fol_l)={vddd*(fol)}
+ v(xtia.folh)={vdd*(fol)} v(xtia.folh_b)={vdd*(1-fol)} v(xtia.cmpe_l)={vddd*(cmpen)}
+ v(xtia.cmpe)={vdd*(cmpen)} v(xtia.cmpe_b)={vdd*(1-cmpen)} v(xtia.calh_l)={vddd*(calh)}
+ v(xtia.calh)={vdd*(calh)} v(xtia.calh_b)={vdd*(1-calh)} v(xtia.t0_l)={vddd*(floor(code/1)%2)}
+ v(xtia.t0)={vdd*(floor(code/1)%2)} v(xtia.t0_b)={vdd*(1-floor(code/1)%2)}
+ v(xtia.t1_l)={vddd*(floor(code/2)%2)} v(xtia.t1)={vdd*(floor(code/2)%2)}
+ v(xtia.t1_b)={vdd*(1-floor(code/2)%2)} v(xtia.t2_l)={vddd*(floor(code/4)%2)}
+ v(xtia.t2)={vdd*(floor(code/4)%2)} v(xtia.t2_b)={vdd*(1-floor(code/4)%2)}
+ v(xtia.t3_l)={vddd*(floor(code/8)%2)} v(xtia.t3)={vdd*(floor(code/8)%2)}
+ v(xtia.t3_b)={vdd*(1-floor(code/8)%2)} v(xtia.t4_l)={vddd*(floor(code/16)%2)}
+ v(xtia.t4)={vdd*(floor(code/16)%2)} v(xtia.t4_b)={vdd*(1-floor(code/16)%2)}
+ v(xtia.t5_l)={vddd*(floor(code/32)%2)} v(xtia.t5)={vdd*(floor(code/32)%2)}
+ v(xtia.t5_b)={vdd*(1-floor(code/32)%2)} v(xtia.f0_l)={vddd*(frc*(rng==0))} v(xtia.f0)={vdd*(frc*(rng==0))}
+ v(xtia.f0_b)={vdd*(1-frc*(rng==0))} v(xtia.s0_l)={vddd*(sns*(rng==0))} v(xtia.s0)={vdd*(sns*(rng==0))}
+ v(xtia.s0_b)={vdd*(1-sns*(rng==0))} v(xtia.f1_l)={vddd*(frc*(rng==1))} v(xtia.f1)={vdd*(frc*(rng==1))}
+ v(xtia.f1_b)={vdd*(1-frc*(rng==1))} v(xtia.s1_l)={vddd*(sns*(rng==1))} v(xtia.s1)={vdd*(sns*(rng==1))}
+ v(xtia.s1_b)={vdd*(1-sns*(rng==1))} v(xtia.f2_l)={vddd*(frc*(rng==2))} v(xtia.f2)={vdd*(frc*(rng==2))}
+ v(xtia.f2_b)={vdd*(1-frc*(rng==2))} v(xtia.s2_l)={vddd*(sns*(rng==2))} v(xtia.s2)={vdd*(sns*(rng==2))}
+ v(xtia.s2_b)={vdd*(1-sns*(rng==2))} v(xtia.f3_l)={vddd*(frc*(rng==3))} v(xtia.f3)={vdd*(frc*(rng==3))}
+ v(xtia.f3_b)={vdd*(1-frc*(rng==3))} v(xtia.s3_l)={vddd*(sns*(rng==3))} v(xtia.s3)={vdd*(sns*(rng==3))}
+ v(xtia.s3_b)={vdd*(1-sns*(rng==3))} v(xtia.f4_l)={vddd*(frc*(rng==4))} v(xtia.f4)={vdd*(frc*(rng==4))}
+ v(xtia.f4_b)={vdd*(1-frc*(rng==4))} v(xtia.s4_l)={vddd*(sns*(rng==4))} v(xtia.s4)={vdd*(sns*(rng==4))}
+ v(xtia.s4_b)={vdd*(1-sns*(rng==4))} v(xtia.f5_l)={vddd*(frc*(rng==5))} v(xtia.f5)={vdd*(frc*(rng==5))}
+ v(xtia.f5_b)={vdd*(1-frc*(rng==5))} v(xtia.s5_l)={vddd*(sns*(rng==5))} v(xtia.s5)={vdd*(sns*(rng==5))}
+ v(xtia.s5_b)={vdd*(1-sns*(rng==5))} v(xtia.f6_l)={vddd*(frc*(rng==6))} v(xtia.f6)={vdd*(frc*(rng==6))}
+ v(xtia.f6_b)={vdd*(1-frc*(rng==6))} v(xtia.s6_l)={vddd*(sns*(rng==6))} v(xtia.s6)={vdd*(sns*(rng==6))}
+ v(xtia.s6_b)={vdd*(1-sns*(rng==6))} v(xtia.f7_l)={vddd*(frc*(rng==7))} v(xtia.f7)={vdd*(frc*(rng==7))}
+ v(xtia.f7_b)={vdd*(1-frc*(rng==7))} v(xtia.s7_l)={vddd*(sns*(rng==7))} v(xtia.s7)={vdd*(sns*(rng==7))}
+ v(xtia.s7_b)={vdd*(1-sns*(rng==7))}
+ v(xtia.gc_l)={vddd*(gcal_start)} v(xtia.gch)={vdd*(gcal_start)} v(xtia.gch_b)={vdd*(1-gcal_start)}

* force gates after their drives
.nodeset v(xtia.g0)={vdd*(frc*(rng==0))} v(xtia.g1)={vdd*(frc*(rng==1))} v(xtia.g2)={vdd*(frc*(rng==2))} v(xtia.g3)={vdd*(frc*(rng==3))}
+ v(xtia.g4)={vdd*(frc*(rng==4))} v(xtia.g5)={vdd*(frc*(rng==5))} v(xtia.g6)={vdd*(frc*(rng==6))} v(xtia.g7)={vdd*(frc*(rng==7))}
