* zin_rlc: ideal Rs-L-Rp-Cp port behind the zin bench's sweep and output lines

Rs inp mid 2.2k
L mid inn 420u
Rp inp inn 1meg
Cp inp inn 4f
Vref inn 0 dc 0

* AC test current into inp, out of inn
Iac inn inp dc 0 ac 1

.control
op
ac dec 100 10k 1G
let zin = v(inp) - v(inn)
let zin_re = real(zin)
let zin_im = imag(zin)
set wr_singlescale
set wr_vecnames
wrdata zin.dat zin_re zin_im
.endc
.end
