SNEL filter resistor noise

.options sparse

* One filter segment, open at its far end, and a copy that sets its value
vsegment top 0 dc 0 ac 1
xsegment top out 0 rhigh w=0.5u l=42.3u
vdrive drive 0 dc 0.1
xvalue drive 0 0 rhigh w=0.5u l=42.3u

* Ideal resistor, set to the segment's value
videal ideal_top 0 dc 0 ac 1
rideal ideal_top ideal_out 1k

.control
op
let r_segment = -0.1 / i(vdrive)
let r_kohm = r_segment / 1000
echo "r_kohm = $&r_kohm"
alter rideal = r_segment

* Compare both at 100 kHz, far above the flicker corner and with no current in the segment
noise v(out) vsegment dec 10 10k 1meg
setplot noise1
let segment = onoise_spectrum[10]
setplot const
noise v(ideal_out) videal dec 10 10k 1meg
setplot noise3
let ideal = onoise_spectrum[10]
let ratio = noise1.segment / ideal
echo "thermal_ratio = $&ratio"
.endc
.end
