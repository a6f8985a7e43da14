* HUTIR output noise bench
* -----------------------------------------------------------------------------
* noise.sp: output current noise density from .noise
* -----------------------------------------------------------------------------

.include spice/hutir.spice

* -----------------------------------------------------------------------------
* IP, supply, code 16 and next stage
* -----------------------------------------------------------------------------

vdd   vdd  0  pwl(0 {powered*vdd} {tramp} {vdd}) ac 1
xdut  vdd  0  iout tc4 tc3 tc2 tc1 tc0 hutir

rtc4  tc4  vdd  10k
rtc3  tc3  0    10k
rtc2  tc2  0    10k
rtc1  tc1  0    10k
rtc0  tc0  0    10k

vmeas  iout  load  0
xload  load  load  0  0  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload  load  0     100f

* Output current as a voltage, 1 V per A, for .noise
hsense  sense  0  vmeas  1

.include benches/settle.inc

.control
* Noise from the settled state
* The densities are an estimate from .noise, which linearises the circuit at
* the operating point. The matrix solver stays Sparse, since KLU breaks .noise.
delete all
option sparse
noise v(sense) vdd dec 10 1 100k
* noise leaves the integrated plot current, and the spectra are the one before it
setplot previous
write noise.raw onoise_spectrum
.endc

.end
