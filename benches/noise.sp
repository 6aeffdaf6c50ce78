milcor noise: pga output with the excitation on the pin and on the dump, vzero, and the integrator in auto-zero, transfer and hold, 20 kohm sensor, high bandwidth unless bw=0

.options num_threads=1
.param pin=1 bw=1 xfer=0 zero=1

xbias iref en vbpc vbn vbnc vcm vzero vbp vdd 0 bias
xexc lo hi hi hi hi hi hi lo lo lo lo lo hi lo ssb srb sdb lo sense refr iref vbpc vdd 0 exc
xpga sense refr hi lo lo lo bwlo vzero pout pout vbp vbpc vbn vbnc vdd 0 pga

* vbank reads the current into the sampling bank, from which its capacitance at the corner is taken
vbank pout pbank dc 0
* a copy of the integrator's 2 pf offset store, for the kt/c estimate of earlier configurations
vstore store 0 dc 0 ac 1
xstore store 0 cap_cmim w=36.5u l=36.5u

* integrator: zeroing (bank a sampling, bank b dumped), hold, or bank a's two-unit group (m = 8)
* moving up while bank b samples. vzint drives the integrator's vzero pin in the hold ac run only.
vzint vzero vzero_int dc 0 ac {(1-zero)*(1-xfer)}
xint pbank vzero_int vout vout alp alpb alz alz alz2 alz alz lo lo lo lo lo hi hi arz2 hi hi lo lo ars2 lo lo
+ blp blpb blz blz blz blz blz lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo rst rst o vbp vdd 0 integrator

* next stages: comparator idle, housekeeping adc, whose input resistors are kept silent because
* their kt/c is the adc's own noise and not the reading's
xcmp vout vcal lo cmp vdd 0 comparator
bcal vcal 0 v=v(vzero)+0.5
radc1 vout adc1 1k noisy=0
cadc1 adc1 0 2p
radc2 vzero adc2 1k noisy=0
cadc2 adc2 0 2p

vdd vdd 0 {vdd}
iref iref 0 1u
ven en_src 0 {vdd}
ren en_src en 1k
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k
vbw bw_src 0 {(1-bw)*vdd}
rbw bw_src bwlo 1k

* integrator switch levels
vsamp samp_s 0 {(1-xfer)*vdd}
ralp samp_s alp 1k
rblpb samp_s blpb 1k
rblz samp_s blz 1k
rarz2 samp_s arz2 1k
vmove move_s 0 {xfer*vdd}
ralpb move_s alpb 1k
ralz move_s alz 1k
ralz2 move_s alz2 1k
rars2 move_s ars2 1k
rblp move_s blp 1k
vrst rst_s 0 {zero*vdd}
rrst rst_s rst 1k
vo o_s 0 {(1-zero)*vdd}
ro o_s o 1k

* excitation on the sense pin or on the dump, code 31 with the half step
vssb ssb_s 0 {(1-pin)*vdd}
rssb ssb_s ssb 1k
vsrb srb_s 0 {vdd}
rsrb srb_s srb 1k
vsdb sdb_s 0 {pin*vdd}
rsdb sdb_s sdb 1k

* sensor, reference resistor and their board wiring; the noise is referred to vsens, in series with the sensor
rws sense sense_b 1
cws sense_b 0 10p
rsens sense_b sg 20k
vsens sg 0 dc 0 ac 1
rwr refr refr_b 1
cwr refr_b 0 10p
rref refr_b 0 20k

* inp held at vzero as after reset, and the output at mid-scale, 250 mV above vcm, by a level
* shift in the dc loop. both paths are equal noiseless resistors so that the gate leakage of the
* pair moves the two inputs alike, and far above the capacitor impedances from 1 Hz up.
rinp vzero xpga.inp 1g noisy=0
bdc dcfb 0 v=v(pout)-0.25
rdc dcfb xpga.inn 1g noisy=0

* the integrator's summing node and ota input float in transfer and hold: the same kind of dc paths
* hold vout 250 mV above vzero, and lie far above the capacitor impedances from 1 khz up
bint dcint 0 v=v(vout)-0.25
rdci dcint xint.inn 1g noisy=0
rdcs xint.sum vzero 1g noisy=0

.control
op
let out_mv = (v(pout)-v(vcm))*1000
echo "out_above_vcm_mv = $&out_mv"

* closed-loop gain, roll-off and sampling bank at the corner, for the post step
ac dec 20 1k 100meg
let gain = abs(v(pout))
let bank = abs(i(vbank))/(2*pi*frequency*abs(v(pout)-v(vzero)))
meas ac gain_lf find gain at=20k
meas ac bank_f find bank at=20k
let store = abs(i(vstore))/(2*pi*frequency)
meas ac storage_f find store at=20k
meas ac fc_loop when gain={gain_lf/sqrt(2)} fall=1
let bank_pf = bank_f*1e12
let fc_khz = fc_loop/1000
set gain = "$&gain_lf"
set bankpf = "$&bank_pf"
set fckhz = "$&fc_khz"
echo "gain = $&gain_lf" > circuit.txt
echo "bank_f = $&bank_f" >> circuit.txt
echo "storage_f = $&storage_f" >> circuit.txt
echo "fc_hz = $&fc_loop" >> circuit.txt

noise v(pout) vsens dec 20 1 100meg
setplot noise1
let s = onoise_spectrum/$gain
wrdata noise_pin.txt s
setplot ac1
alterparam pin = 0
reset
noise v(pout) vsens dec 20 1 100meg
setplot noise3
let s = onoise_spectrum/$gain
wrdata noise_dump.txt s

* vzero as the banks sample it, and the offset store as the auto-zero leaves it
noise v(vzero) vsens dec 20 1 1g
setplot noise5
wrdata noise_vzero.txt onoise_spectrum
noise v(xint.inn,xint.sum) vsens dec 20 1 1g
setplot noise7
wrdata noise_store.txt onoise_spectrum

* hold: the gain from the ota's input to the reading, and the reading at the adc's capacitors
alterparam zero = 0
reset
ac dec 20 1k 100meg
let follow = abs(v(vout))/abs(v(vzero_int))
meas ac hold_gain find follow at=20k
set holdgain = "$&hold_gain"
echo "hold_gain = $&hold_gain" >> circuit.txt
noise v(adc1,adc2) vsens dec 20 1 1g
setplot noise9
wrdata noise_hold.txt onoise_spectrum

* transfer: the voltage across the moving units, which the zero switch freezes as it opens
alterparam xfer = 1
reset
noise v(xint.al[2],xint.ar[2]) vsens dec 20 1 1g
setplot noise11
wrdata noise_transfer.txt onoise_spectrum

echo "pga_gain = $gain"
echo "bank_pf = $bankpf"
echo "fc_loop_khz = $fckhz"
echo "hold_gain = $holdgain"
.endc
.end
