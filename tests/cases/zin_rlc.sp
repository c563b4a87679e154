* zin_rlc: ideal Rs-L-Rp-Cp port behind the zin bench's settings and output lines
* Rs falls as the trim ratio rises and turns negative between qcode 11 (ratio 0.96) and qcode 12 (0.97).
* L falls as 1/il, so that the Lmin setting at twice il gives half the L of the Lmax setting.

.param il=1u ratio=0.85

Rs inp mid {20k*(0.965-ratio)}
L mid inn {420u*1u/il}
Rp inp inn 1meg
Cp inp inn 4f
Vref inn 0 dc 0

* AC test current into inp, out of inn
Iac inn inp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* The block has a second, latched DC state near the top of the trim range, and a plain op can land
* in it. Each setting takes its operating point from a transient that starts at zero with the supply
* switched on, which finds the state the block powers up in. alterparam needs a reset, which clears
* optran, so optran follows the setting's alter lines.

* lcode0_qcode00
alterparam il=1u
alterparam ratio=0.85
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode00.dat zin_re zin_im

* lcode0_qcode01
alterparam il=1u
alterparam ratio=0.86
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode01.dat zin_re zin_im

* lcode0_qcode02
alterparam il=1u
alterparam ratio=0.87
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode02.dat zin_re zin_im

* lcode0_qcode03
alterparam il=1u
alterparam ratio=0.88
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode03.dat zin_re zin_im

* lcode0_qcode04
alterparam il=1u
alterparam ratio=0.89
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode04.dat zin_re zin_im

* lcode0_qcode05
alterparam il=1u
alterparam ratio=0.9
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode05.dat zin_re zin_im

* lcode0_qcode06
alterparam il=1u
alterparam ratio=0.91
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode06.dat zin_re zin_im

* lcode0_qcode07
alterparam il=1u
alterparam ratio=0.92
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode07.dat zin_re zin_im

* lcode0_qcode08
alterparam il=1u
alterparam ratio=0.93
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode08.dat zin_re zin_im

* lcode0_qcode09
alterparam il=1u
alterparam ratio=0.94
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode09.dat zin_re zin_im

* lcode0_qcode10
alterparam il=1u
alterparam ratio=0.95
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode10.dat zin_re zin_im

* lcode0_qcode11
alterparam il=1u
alterparam ratio=0.96
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode11.dat zin_re zin_im

* lcode0_qcode12
alterparam il=1u
alterparam ratio=0.97
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode12.dat zin_re zin_im

* lcode0_qcode13
alterparam il=1u
alterparam ratio=0.98
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode13.dat zin_re zin_im

* lcode0_qcode14
alterparam il=1u
alterparam ratio=0.99
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode14.dat zin_re zin_im

* lcode0_qcode15
alterparam il=1u
alterparam ratio=1
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode15.dat zin_re zin_im

* lcode3_qcode00
alterparam il=2u
alterparam ratio=0.85
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode00.dat zin_re zin_im

* lcode3_qcode01
alterparam il=2u
alterparam ratio=0.86
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode01.dat zin_re zin_im

* lcode3_qcode02
alterparam il=2u
alterparam ratio=0.87
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode02.dat zin_re zin_im

* lcode3_qcode03
alterparam il=2u
alterparam ratio=0.88
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode03.dat zin_re zin_im

* lcode3_qcode04
alterparam il=2u
alterparam ratio=0.89
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode04.dat zin_re zin_im

* lcode3_qcode05
alterparam il=2u
alterparam ratio=0.9
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode05.dat zin_re zin_im

* lcode3_qcode06
alterparam il=2u
alterparam ratio=0.91
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode06.dat zin_re zin_im

* lcode3_qcode07
alterparam il=2u
alterparam ratio=0.92
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode07.dat zin_re zin_im

* lcode3_qcode08
alterparam il=2u
alterparam ratio=0.93
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode08.dat zin_re zin_im

* lcode3_qcode09
alterparam il=2u
alterparam ratio=0.94
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode09.dat zin_re zin_im

* lcode3_qcode10
alterparam il=2u
alterparam ratio=0.95
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode10.dat zin_re zin_im

* lcode3_qcode11
alterparam il=2u
alterparam ratio=0.96
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode11.dat zin_re zin_im

* lcode3_qcode12
alterparam il=2u
alterparam ratio=0.97
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode12.dat zin_re zin_im

* lcode3_qcode13
alterparam il=2u
alterparam ratio=0.98
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode13.dat zin_re zin_im

* lcode3_qcode14
alterparam il=2u
alterparam ratio=0.99
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode14.dat zin_re zin_im

* lcode3_qcode15
alterparam il=2u
alterparam ratio=1
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode3_qcode15.dat zin_re zin_im

* lcode0_qcode00_repeat
alterparam il=1u
alterparam ratio=0.85
reset
optran 0 0 0 20n 50u 0
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata lcode0_qcode00_repeat.dat zin_re zin_im
.endc
.end
