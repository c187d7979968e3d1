GLOV output noise at 1 kHz
.include fixture.spi
.include started.spi
vsrc vsrc 0 dc {vdd} ac 1

.control
set num_threads=1
op
let vstarted = v(vref)
noise v(vref) vsrc lin 1 1k 1k
setplot noise1
let vn1k_uv = onoise_spectrum*1e6
if abs(op1.vstarted - 1) lt 0.1
  print vn1k_uv
else
  setplot op1
  echo "reference not started: VREF $&vstarted V"
end

* Density over frequency for the datasheet
* The sweep leaves its integrated noise as the current plot, so the spectrum is the one before it.
noise v(vref) vsrc dec 20 10 1meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat onoise_spectrum
.endc
.end
