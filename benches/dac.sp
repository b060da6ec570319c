* dac: transfer, output resistance and settling of the tuning DAC into the core's decoupling
.include ../design/vk_dac.sp
.option method=gear reltol=1e-4

* CODE SEQUENCE
* The sweep steps through every coarse code with the fine code at 0, 31 and 63, which holds each
* step from fine code 63 to the next coarse code. All 4096 codes would take about half an hour a
* corner, since each code change costs ngspice about a hundred iterations. Each whole step of the
* sweep sets a code, and the half step after it loads VC with 1 uA more for the output resistance.
* The codes change at once: a ramp between them took more iterations.
.func code(x) {floor(x + 0.001)}
.func coarse(x) {floor(code(x)/3)}
.func finestep(x) {code(x) - 3*floor(code(x)/3)}
.func fine(x) {31*finestep(x) + (finestep(x) > 1)}
.func bit(value, k) {floor(value/pwr(2, k)) - 2*floor(value/pwr(2, k + 1))}
.func loaded(x) {(x - code(x) > 0.25)*(x - code(x) < 0.75)}

* SUPPLY AND SELECT
VDD vdd 0 {vdd}
VTSEL tsels 0 {vdd}
RTSEL tsels tsel 100

* CODES
* The settling run steps the coarse code from 0 to 63 and back through VSTEP, with the sweep at 0.
VSEQ seq 0 0
VSTEP step 0 PWL(0 0 10n 0 10.05n {vdd} 610n {vdd} 610.05n 0)
BDC0 dc0s 0 V = {vdd}*bit(coarse(v(seq)), 0) + v(step)
BDC1 dc1s 0 V = {vdd}*bit(coarse(v(seq)), 1) + v(step)
BDC2 dc2s 0 V = {vdd}*bit(coarse(v(seq)), 2) + v(step)
BDC3 dc3s 0 V = {vdd}*bit(coarse(v(seq)), 3) + v(step)
BDC4 dc4s 0 V = {vdd}*bit(coarse(v(seq)), 4) + v(step)
BDC5 dc5s 0 V = {vdd}*bit(coarse(v(seq)), 5) + v(step)
BDF0 df0s 0 V = {vdd}*bit(fine(v(seq)), 0)
BDF1 df1s 0 V = {vdd}*bit(fine(v(seq)), 1)
BDF2 df2s 0 V = {vdd}*bit(fine(v(seq)), 2)
BDF3 df3s 0 V = {vdd}*bit(fine(v(seq)), 3)
BDF4 df4s 0 V = {vdd}*bit(fine(v(seq)), 4)
BDF5 df5s 0 V = {vdd}*bit(fine(v(seq)), 5)
RDC0 dc0s dc0 100
RDC1 dc1s dc1 100
RDC2 dc2s dc2 100
RDC3 dc3s dc3 100
RDC4 dc4s dc4 100
RDC5 dc5s dc5 100
RDF0 df0s df0 100
RDF1 df1s df1 100
RDF2 df2s df2 100
RDF3 df3s df3 100
RDF4 df4s df4 100
RDF5 df5s df5 100

* PINS
* at mid-supply through 100 ohm, as in the continuous run of the macro
VPIN pin 0 {vdd/2}
RPC pin vcpin 100
RPF pin vcfpin 100

* DAC AND THE CORE'S DECOUPLING
XDUT vdd 0 tsel dc0 dc1 dc2 dc3 dc4 dc5 df0 df1 df2 df3 df4 df5 vcpin vcfpin vc vcf vk_dac
XCVC vc 0 cap_cmim w=40u l=40u
XCVCF vcf 0 cap_cmim w=20u l=20u

* LOAD STEPS
* VCF hangs from the middle tap of the coarse string, so loading it in the transfer would add its
* current to VC's output resistance near mid-scale. Its load steps only in the pin run.
BLOAD load 0 V = loaded(v(seq))
RLVC load lvc 1meg
VLVC lvc vc 0
VLOADF loadf 0 0
RLVCF loadf lvcf 1meg
VLVCF lvcf vcf 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRANSFER
dc vseq 0 191.5 0.5
let vc = v(vc)
let vcf = v(vcf)
let idd = -i(vdd)
let iload = i(vlvc)
wrdata dac.txt vc vcf idd iload
destroy all

* SETTLING
tran 0.1n 1210n 0 2n
let vc = v(vc)
let step = v(step)
wrdata dac_settle.txt vc step
destroy all

* PINS WITH TSEL LOW
alter vtsel dc = 0
dc vpin 0.1 1.1 0.05
let vc = v(vc)
let vcf = v(vcf)
let vcpin = v(vcpin)
let vcfpin = v(vcfpin)
let idd = -i(vdd)
let iload = i(vlvc)
let iloadf = i(vlvcf)
wrdata dac_pins.txt vc vcf vcpin vcfpin idd iload iloadf
destroy all
alter vseq dc = 0.5
alter vloadf dc = 1
dc vpin 0.1 1.1 0.05
let vc = v(vc)
let vcf = v(vcf)
let vcpin = v(vcpin)
let vcfpin = v(vcfpin)
let idd = -i(vdd)
let iload = i(vlvc)
let iloadf = i(vlvcf)
wrdata dac_pins_loaded.txt vc vcf vcpin vcfpin idd iload iloadf
.endc
.end
