SNEL vsel detector thresholds

* The select block with its bias and the divider, which feeds the taps from
* a 1.2 V output and loads fb with Cff. One pin is swept up and then down at
* DC, each point starting from the last, and its level is read where the
* detector's bit crosses half of vin.
.param pin=0
vsupply supply 0 {vdd}
rsupply supply vin 0.5
xbias vin vbp ready vres 0 snel_bias
xselect vin vsel0 vsel1 vsel2 vbp tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap20 fb 0 snel_select
xdivider vsense fb tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap20 0 snel_divider
voutput output 0 1.2
routput output vsense 1 ; the sense wire to the load, as in the fixture

* pins from 1.2 V logic through 1 kOhm
vlogic0 logic0 0 0
vlogic1 logic1 0 0
vlogic2 logic2 0 0
rlogic0 logic0 vsel0 1k
rlogic1 logic1 vsel1 1k
rlogic2 logic2 vsel2 1k
vpin pin_index 0 {pin}

.control
op
let which = v(pin_index)
let middle = v(vin)/2
set half = "$&middle"
set source = vlogic0
set pin = vsel0
set bit = xselect.bit0
if which > 0.5
  set source = vlogic1
  set pin = vsel1
  set bit = xselect.bit1
end
if which > 1.5
  set source = vlogic2
  set pin = vsel2
  set bit = xselect.bit2
end

* sweep the pin up
dc $source 0 1.2 0.5m
meas dc threshold_rise_v find v($pin) when v($bit)=$half cross=1
echo "threshold_v = $&threshold_rise_v"

* and down again
dc $source 1.2 0 -0.5m
meas dc threshold_fall_v find v($pin) when v($bit)=$half cross=1
echo "threshold_v = $&threshold_fall_v"
.endc
.end
