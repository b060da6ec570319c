* stab: output buffer feedback loop, Tian probe

.include ../design/vk_bufin.sp
.include ../design/vk_bufout.sp

* SUPPLIES AND ENABLE
Vdd vdd 0 {vdd}
Vss vss 0 0
Vload vload 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 100
Venb enb_source 0 0
Renb enb_source enb 100

* RING NODE
* the ring's nodes sit about 30 mV below VDD/2
Vring ring 0 {vdd/2-0.03}
Rring ring in 1k
Cwire_in in 0 4f

* BUFFER WITH THE FEEDBACK LOOP BROKEN
XIN vdd vss en enb in mid vk_bufin
XOUT vdd vss en enb mid out fb vk_bufout
Vprobe mid fb dc 0 ac 1
Iprobe 0 fb dc 0 ac 0

* LOAD
Cwire_out out 0 5f
Cload out 0 30f
XLN load_out out 0 0 sg13_lv_nmos w=8u l=0.13u
XLP load_out out vload vload sg13_lv_pmos w=16u l=0.13u

.control
save v(mid) v(fb) v(out) i(vprobe)

* TIAN PROBE
* The voltage run goes first, so its vectors sit in plot ac1. The current run injects into FB.
ac dec 50 1meg 500g
let tv = -v(fb)/v(mid)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1meg 500g
let ix = -i(vprobe)
let ti = (1 - ix)/ix
* Tian's combination of the voltage and current return ratios
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* UNITY CROSSING
let gain = mag(loop)
let phase = cph(loop)*180/pi
let freq = real(frequency)
let points = length(gain)
let found = 0
let k = 1
while k < points
  if found = 0
    if (gain[k-1] ge 1) & (gain[k] lt 1)
      let x = log10(gain[k-1])/(log10(gain[k-1]) - log10(gain[k]))
      let ugf = 10^(log10(freq[k-1]) + x*(log10(freq[k]) - log10(freq[k-1])))
      let pm = 180 + phase[k-1] + x*(phase[k] - phase[k-1])
      let found = 1
    end
  end
  let k = k + 1
end

* A loop that is positive feedback at low frequency, or never falls through unity gain, prints no
* margin, so the row fails instead of reading a made-up value.
if real(loop[0]) le 0
  let found = 0
end
if found = 1
  let ugf_ghz = ugf/1e9
  echo "pm_deg = $&pm"
  echo "ugf_ghz = $&ugf_ghz"
else
  echo "stab: loop gain has no unity crossing, no phase margin"
end
.endc

.end
