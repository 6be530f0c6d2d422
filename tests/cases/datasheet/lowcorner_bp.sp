* lowcorner_bp.sp writes lowcorner_bp.dat: gain-100 band-pass, high-pass at 10 mHz, low-pass at 450 Hz
Vlp lp 0 dc 0.35 ac 0.5
Vln ln 0 dc 0.35 ac 0.5 180
E1 a 0 lp ln 100
* high-pass: 1 uF into 15.9155 Mohm, 1/(2 pi R C) = 10 mHz
C1 a b 1u
R1 b 0 15915494.3
E2 c 0 b 0 1
* low-pass: 1 k with 353.678 nF, 1/(2 pi R C) = 450 Hz
R2 c out 1k
C2 out 0 353.677651n
.control
ac dec 20 1m 1k
let g = mag(v(out)/(v(lp)-v(ln)))
wrdata lowcorner_bp.dat g
.endc
.end
