* bandpass_rc.sp - single-pole band-pass with known corners
* High-pass at 1/(2 pi 1e6 1e-6) = 0.159 Hz, low-pass at
* 1/(2 pi 10k 1n) = 15.92 kHz, buffered by an ideal gain of 100.
vsig in 0 dc 0 ac 1
chp  in  mid 1u
rhp  mid 0   1meg
e1   amp 0   mid 0 100
rlp  amp out 10k
clp  out 0   1n
.control
set num_threads=1
ac dec 50 0.01 1meg
write $outfile v(out)
.endc
.end
