#!/usr/bin/env tclsh
# usage: tclsh benches/model.tcl [--reading-only]
# run by signoff from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST
# and SIGNOFF_CORNER set

set root [pwd]
# --reading-only leaves out the whole circuit and the noise table, for the mid-scale row alone
set full 1
foreach argument $argv {
    switch -- $argument {
        --reading-only { set full 0 }
        default { puts stderr "model: unknown argument $argument"; exit 2 }
    }
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a failure stops the whole-circuit run too, which would go on in the background
set background ""

proc fail {message} {
    puts stderr "model: $message"
    if {$::background ne "" && [file exists $::background]} {
        catch {exec kill [string trim [read_file $::background]]}
    }
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
}
set dir $::env(SIGNOFF_DIR)
set temperature $::env(SIGNOFF_TEMP)

# conditions of the comparison and of the noise table
set rsense 10000.0
set order 8
set bandwidth 1
set full_scale_mv 500.0
set noise_orders {1 2 4 8 16}
set noise_frames 400
set noise_seed 1

# decks

proc deck_text {title body} {
    return "$title\n.include \"$::env(SIGNOFF_HEADER)\"\n.include \"$::env(SIGNOFF_NETLIST)\"\n$body\n.end\n"
}

# lines that void a run, after the list that signoff itself applies to a deck's log
set void_pattern {(?i)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|no such vector|warning from checkvalid|no such command|undefined parameter|unable to open|cannot open|meas\S*\s+\S+\s+\S+.*failed!|^too (few|many) parameters}

# stderr goes to a file of its own, since ngspice's notes on stderr can land inside a printed line
proc check_log {name} {
    set text [read_file [file join $::dir $name.log]]
    set notes [read_file [file join $::dir $name.err]]
    foreach line [split "$text\n$notes" \n] {
        if {[regexp $::void_pattern $line]} {
            fail "deck $name: [string trim $line] (see $name.log)"
        }
    }
    if {[string match "*Transient op finished*" $text]} {
        puts stderr "model: note: an operating point of deck $name converged only by the transient fallback"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^figure\s+(\S+)\s+(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                fail "deck $name: $key is $value"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

proc write_deck {name text} {
    set handle [open [file join $::dir $name.sp] w]
    puts -nonewline $handle $text
    close $handle
}

proc simulate {name text} {
    write_deck $name $text
    set here [pwd]
    cd $::dir
    set status [catch {exec ngspice -b $name.sp > $name.log 2> $name.err} message]
    cd $here
    if {$status} {
        fail "deck $name: ngspice stopped ($message), see $name.log"
    }
    return [check_log $name]
}

proc start_simulation {name text} {
    write_deck $name $text
    file delete [file join $::dir $name.status]
    set here [pwd]
    cd $::dir
    exec sh -c "ngspice -b $name.sp > $name.log 2> $name.err & echo \$! > $name.pid; wait \$!; echo \$? > $name.status" &
    cd $here
    set ::background [file join $::dir $name.pid]
}

proc finish_simulation {name} {
    set status [file join $::dir $name.status]
    while {![file exists $status] || [file size $status] == 0} {
        after 2000
    }
    set code [string trim [read_file $status]]
    if {$code ne "0"} {
        fail "deck $name: ngspice exited with $code, see $name.log"
    }
    return [check_log $name]
}

proc need {figures names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "no figure $name"
        }
    }
}

set controls {
vdd vdd 0 {vdd}
iref iref 0 1u
ven en_src 0 {vdd}
ren en_src en 1k
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k
}

# excitation at every code, pin held at mid-scale as at 10 kohm
set exc_deck {
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 h=0

xbias iref en vbpc vbn vbnc vcm vzero vbp vdd 0 bias
xexc t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 th thb lo hi hi lo sense refr iref vbpc vdd 0 exc
vsense sense 0 31.25m
rrefr refr 0 20k
@controls@
vt5 t5s 0 {c5*vdd}
rt5 t5s t5 1k
vt4 t4s 0 {c4*vdd}
rt4 t4s t4 1k
vt3 t3s 0 {c3*vdd}
rt3 t3s t3 1k
vt2 t2s 0 {c2*vdd}
rt2 t2s t2 1k
vt1 t1s 0 {c1*vdd}
rt1 t1s t1 1k
vt0 t0s 0 {c0*vdd}
rt0 t0s t0 1k
vtb5 tb5s 0 {(1-c5)*vdd}
rtb5 tb5s tb5 1k
vtb4 tb4s 0 {(1-c4)*vdd}
rtb4 tb4s tb4 1k
vtb3 tb3s 0 {(1-c3)*vdd}
rtb3 tb3s tb3 1k
vtb2 tb2s 0 {(1-c2)*vdd}
rtb2 tb2s tb2 1k
vtb1 tb1s 0 {(1-c1)*vdd}
rtb1 tb1s tb1 1k
vtb0 tb0s 0 {(1-c0)*vdd}
rtb0 tb0s tb0 1k
vh ths 0 {h*vdd}
rh ths th 1k
vhb thbs 0 {(1-h)*vdd}
rhb thbs thb 1k

.control
let without = 0
let half = 0
let k = 0
while k < 64
  let b5 = floor(k/32)
  let b4 = floor(k/16) - 2*floor(k/32)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  alterparam c5 = $&b5
  alterparam c4 = $&b4
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  reset
  op
  let current = i(vsense)
  echo "figure exc_$&k $&current"
  let k = k + 1
end
* half step alone, at code 32 where the search ends
alterparam c5 = 1
alterparam c4 = 0
alterparam c3 = 0
alterparam c2 = 0
alterparam c1 = 0
alterparam c0 = 0
alterparam h = 0
reset
op
let without = i(vsense)
alterparam h = 1
reset
op
let half = i(vsense) - without
echo "figure exc_half $&half"
.endc
}

# pga closed loop into its bank and the bw load, and its input-referred noise
set pga_deck {
.param bw=1

xbias iref en vbpc vbn vbnc vcm vzero vbp vdd 0 bias
xexc lo hi hi hi hi hi hi lo lo lo lo lo hi lo hi hi lo lo sense refr iref vbpc vdd 0 exc
xpga sense refr hi lo lo lo bwlo vzero pout pout vbp vbpc vbn vbnc vdd 0 pga
vbank pout pbank dc 0
xint pbank vzero vout vout hi lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo lo hi
+ hi hi hi hi hi lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo hi hi lo vbp vdd 0 integrator
radc1 vout adc1 1k
cadc1 adc1 0 2p
radc2 vzero adc2 1k
cadc2 adc2 0 2p
@controls@
vbw bw_src 0 {(1-bw)*vdd}
rbw bw_src bwlo 1k

rws sense sense_b 1
cws sense_b 0 10p
rsens sense_b sg 20k
vsens sg 0 dc 0 ac 1
rwr refr refr_b 1
cwr refr_b 0 10p
rref refr_b 0 20k

* the output is held 250 mV above vcm by a dc loop through 1 gohm and 1e12 h, which is open from
* 0.1 hz up, so that the spectrum keeps the pga's own noise gain down to 1 hz
rinp vzero xpga.inp 1g noisy=0
bdc dcfb 0 v=v(pout)-0.25
rdc dcfb dcl 1g noisy=0
ldc dcl xpga.inn 1e12

.control
op
* the pga's reference, and so its on-window level, is vzero
let vcm_level = v(vzero)
let vzero_level = v(vzero)
let out_mv = (v(pout)-v(vcm))*1000
echo "figure vcm $&vcm_level"
echo "figure vzero $&vzero_level"
echo "figure pga_out_mv $&out_mv"

ac dec 40 10 100meg
let pin_gain = abs(v(pout)/v(sense))
let source_gain = abs(v(pout))
meas ac gain1 find pin_gain at=1k
meas ac source1 find source_gain at=1k
meas ac fc1 when pin_gain={gain1/sqrt(2)} fall=1
echo "figure pga_gain $&gain1"
echo "figure pga_fc_bw1 $&fc1"
set referral = "$&source1"

noise v(pout) vsens dec 20 1 100meg
setplot noise1
let density = onoise_spectrum/$referral
wrdata pga_noise.txt density

alterparam bw = 0
reset
ac dec 40 10 100meg
let pin_gain0 = abs(v(pout)/v(sense))
meas ac gain0 find pin_gain0 at=1k
meas ac fc0 when pin_gain0={gain0/sqrt(2)} fall=1
echo "figure pga_gain_bw0 $&gain0"
echo "figure pga_fc_bw0 $&fc0"
.endc
}

# sampling unit, integrator feedback and offset store at the corner, from the current
# of a 1 V ac drive; internal nodes are held by sources
set cap_deck {
.param drive=0

xbias iref en vbpc vbn vbnc vcm vzero vbp vdd 0 bias
xint in vzero vout vout hi lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo lo hi
+ hi hi hi hi hi lo lo lo lo lo hi hi hi hi hi lo lo lo lo lo lo lo lo vbp vdd 0 integrator
radc1 vout adc1 1k
cadc1 adc1 0 2p
radc2 vzero adc2 1k
cadc2 adc2 0 2p
@controls@
vin in 0 dc 0.5 ac {drive==0}
vsum xint.sum 0 dc 0.25
vcf xint.cfo 0 dc 0.25 ac {drive==1}
vstore xint.inn 0 dc 0.25 ac {drive==2}

.control
let bank = 0
let feedback = 0
let store = 0
let k = 0
while k < 3
  alterparam drive = $&k
  reset
  ac lin 1 100k 100k
  if k = 0
    let bank = abs(i(vin))/(2*pi*100e3)
  end
  if k = 1
    let feedback = abs(i(vcf))/(2*pi*100e3)
  end
  if k = 2
    let store = abs(i(vstore))/(2*pi*100e3)
  end
  let k = k + 1
end
let unit = bank/16
echo "figure cap_unit $&unit"
echo "figure cap_bank $&bank"
echo "figure cap_feedback $&feedback"
echo "figure cap_store $&store"
.endc
}

# comparator trip point by bisection, one strobe to set the latch and one to decide. the latch's
# state moves the trip point, so it is searched after a low and after a high decision and the
# model takes the mean
set comparator_deck {
.param x=0 clear=-0.2

xbias iref en vbpc vbn vbnc vcm vzero vbp vdd 0 bias
xcmp inp inn cclk out vdd 0 comparator
radc1 vzero adc1 1k
cadc1 adc1 0 2p
cout out 0 10f
@controls@
bcal inn_src 0 v=v(vzero)+0.5
rinn inn_src inn 1k
vstep step 0 pwl(0 {clear} 4u {clear} 4.01u {x})
binp inp_src 0 v=v(vzero)+0.5+v(step)
rinp inp_src inp 1k
vclk clk_src 0 pulse(0 {vdd} 2u 1n 1n 2u 4u)
rclk clk_src cclk 1k
.option method=gear

.control
let trips = vector(2)
let low = 0
let high = 0
let x = 0
let pass = 0
while pass < 2
  let clear = 0.4*pass - 0.2
  alterparam clear = $&clear
  let low = -0.15
  let high = 0.15
  let k = 0
  while k < 16
    if k = 0
      let x = low
    end
    if k = 1
      let x = high
    end
    if k > 1
      let x = (low + high)/2
    end
    alterparam x = $&x
    reset
    tran 10n 8.5u
    meas tran level find v(out) at=8.4u
    meas tran cleared find v(out) at=4.4u
    if pass = 0
      if cleared > 0.55
        echo "figure cmp_not_set 1"
      end
    else
      if cleared < 0.55
        echo "figure cmp_not_set 1"
      end
    end
    if k = 0
      if level > 0.55
        echo "figure cmp_range_low_high 1"
      end
    end
    if k = 1
      if level < 0.55
        echo "figure cmp_range_high_low 1"
      end
    end
    if k > 1
      if level > 0.55
        let high = x
      else
        let low = x
      end
    end
    let k = k + 1
  end
  let trips[pass] = (low + high)/2
  let pass = pass + 1
end
let offset = (trips[0] + trips[1])/2
let hysteresis = trips[0] - trips[1]
let resolution = high - low
echo "figure cmp_offset $&offset"
echo "figure cmp_hysteresis $&hysteresis"
echo "figure cmp_resolution $&resolution"
.endc
}

# one m = 8 frame of the integrator, its clock generator and the sequencer, fed by a source
# in place of the pga that sits vzero + on_level in the on window and vzero + off_level in the off one
set transfer_deck {
.param on_level=@on_level@ off_level=@off_level@ msel=3
@options@

@sequencer_models@
@reduced_core@
@sequencer@

xdut vdd 0 pga refr iref vcal clk en m2 m1 m0 bw lo lo lo lo lo lo lo vout vzero ready model_fixed
bpga pga_src 0 v=v(vzero)+{on_level}+({off_level}-{on_level})*v(xdut.exc_on_n)/{vdd}
rpga pga_src pga 1k
rwr refr 0 20k
vdd vdd 0 {vdd}
iref iref 0 1u
bcal vcal_src 0 v=v(vzero)+0.5
rcal vcal_src vcal 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 2.5u 5u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 3u 0 3.001u {vdd})
ren en_src en 1k
vlo lo_src 0 0
rlo lo_src lo 1k
vbw bw_src 0 {vdd}
rbw bw_src bw 1k
vm2 m2_src 0 {vdd*floor(msel/4)}
rm2 m2_src m2 1k
vm1 m1_src 0 {vdd*(floor(msel/2)-2*floor(msel/4))}
rm1 m1_src m1 1k
vm0 m0_src 0 {vdd*(msel-2*floor(msel/2))}
rm0 m0_src m0 1k
radc1 vout adc1 1k
cadc1 adc1 0 2p
radc2 vzero adc2 1k
cadc2 adc2 0 2p
cready ready 0 10f

.control
save v(vout) v(vzero) v(xdut.int_rst_n) v(xdut.a_ls_n2) v(xdut.a_rs_n2) v(xdut.b_ls_n2) v(xdut.b_rs_n2)
tran 100n 170u uic
let rd = v(vout) - v(vzero)
meas tran start when v(xdut.int_rst_n)=0.6 rise=1 from=10u
if start > 70u
  echo "figure frame_late 1"
end

* the sample of each on and off cycle is transferred in the next cycle, which is read at its end
let m = 8
let sums = 0*vector(4)
let counts = 0*vector(4)
let k = 2
while k <= 2*m + 2
  let cycle_start = start + k*5u
  if k = m + 2
    let k = k + 1
    continue
  end
  let previous_end = cycle_start - 0.2u
  meas tran before find rd at=$&previous_end
  let cycle_end = cycle_start + 4.8u
  meas tran after find rd at=$&cycle_end
  let cycle_mid = cycle_start + 2.5u
  meas tran a_down find v(xdut.a_ls_n2) at=$&cycle_mid
  meas tran a_up find v(xdut.a_rs_n2) at=$&cycle_mid
  meas tran b_down find v(xdut.b_ls_n2) at=$&cycle_mid
  meas tran b_up find v(xdut.b_rs_n2) at=$&cycle_mid
  let index = -1
  if a_down < 0.6
    let index = 0
  end
  if a_up < 0.6
    let index = 1
  end
  if b_down < 0.6
    let index = 2
  end
  if b_up < 0.6
    let index = 3
  end
  if index < 0
    echo "figure transfer_missing $&k"
  else
    let sums[index] = sums[index] + (after - before)
    let counts[index] = counts[index] + 1
  end
  let k = k + 1
end
let a_down_step = sums[0]/counts[0]
let a_up_step = sums[1]/counts[1]
let b_down_step = sums[2]/counts[2]
let b_up_step = sums[3]/counts[3]
echo "figure transfer_count $&counts[0] $&counts[1] $&counts[2] $&counts[3]"
echo "figure a_down $&a_down_step"
echo "figure a_up $&a_up_step"
echo "figure b_down $&b_down_step"
echo "figure b_up $&b_up_step"
.endc
}

# the whole circuit: start-up trim on refr, then the first reading of 10 kohm at m = 8
set whole_deck {
@options@
.include milcor_core.spice
.include milcor.spice

xdut vdd 0 sense refr iref vcal clk en msel2 msel1 msel0 bw vout vzero ready milcor

vdd vdd 0 {vdd}
iref iref 0 1u
bcal vcal_src 0 v=v(vzero)+0.5
rcal vcal_src vcal 1k

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 2.5u 5u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 3u 0 3.001u {vdd})
ren en_src en 1k
vm2 m2_src 0 0
rm2 m2_src msel2 1k
vm1 m1_src 0 {vdd}
rm1 m1_src msel1 1k
vm0 m0_src 0 {vdd}
rm0 m0_src msel0 1k
vbw bw_src 0 {vdd}
rbw bw_src bw 1k

rws sense sense_b 1
cws sense_b 0 10p
rsens sense_b 0 @rsense@
rwr refr refr_b 1
cwr refr_b 0 10p
rref refr_b 0 20k

radc1 vout adc1 1k
cadc1 adc1 0 2p
radc2 vzero adc2 1k
cadc2 adc2 0 2p
cready ready 0 10f

.control
save v(vout) v(vzero) v(ready) v(xdut.trim_n5) v(xdut.trim_n4) v(xdut.trim_n3) v(xdut.trim_n2) v(xdut.trim_n1) v(xdut.trim_n0)
tran 200n @stop@ uic
meas tran ready_at when v(ready)=0.6 rise=1
let rd = v(vout) - v(vzero)
meas tran reading avg rd from={ready_at+10u} to={ready_at+30u}
let reading_mv = reading*1000
echo "figure ready_at $&ready_at"
echo "figure reading_mv $&reading_mv"
let code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran level find v(xdut.trim_n$bit) at={ready_at+20u}
  if level < 0.6
    let code = code + weight
  end
  let weight = weight/2
end
echo "figure trim_code $&code"
.endc
}

proc fill {text} {
    return [string map [list @controls@ $::controls] $text]
}

# the controller's images are linked into the run folder, since ngspice lowers the case of a
# path in sim_args
foreach image {milcor_ctrl milcor_seq} {
    set source [file join $root build rtl $image.vvp]
    if {![file exists $source]} {
        fail "$source is missing; run make rtl"
    }
    file delete [file join $dir $image.vvp]
    file link -symbolic [file join $dir $image.vvp] $source
}

set core_text [read_file [file join $root netlist milcor_core.spice]]
set top_text [read_file [file join $root netlist milcor.spice]]
set top_text [string map [list {$ROOT/build/rtl/} {./}] $top_text]
foreach {name text} [list milcor_core.spice $core_text milcor.spice $top_text] {
    set handle [open [file join $dir $name] w]
    puts -nonewline $handle $text
    close $handle
}

# the transients of the whole circuit and of the integrator take the system bench's options, so
# that the comparison is made under the tolerances that judge the function rows
set options [regexp -inline -line {^\.option .*$} [read_file [file join $root benches system.sp]]]
if {$options eq ""} {
    fail "benches/system.sp holds no .option line"
}
set options [lindex $options 0]

# whole circuit first, in the background, since it takes far longer than the rest. It stops just
# after the reading, which ends 30 us after ready rises at 365 us; the whole search, with its first
# trial of code 32 on refr, stays in the run
set stop 396e-6
if {$full} {
    start_simulation whole [deck_text "milcor model bench: whole circuit, 10 kohm at m = 8" \
        [string map [list @rsense@ $rsense @stop@ $stop @options@ $options] $whole_deck]]
}

# reduced core for the transfer run: bias, integrator and clock generator of the core, with the
# pga output taken from the sense port and the comparator's output held low
set lines {}
foreach line [split [regsub -all {\n\+} $core_text " "] \n] {
    if {[regexp {^x(exc|pga|cmp) } $line]} { continue }
    if {[regexp {^cw\d+ (pout|sense|refr|cmp|vcal) } $line]} { continue }
    lappend lines $line
}
set reduced [join $lines \n]
set reduced [string map {".subckt milcor_core " ".subckt model_core " ".ends milcor_core" ".ends model_core" "xint pout " "xint sense "} $reduced]
set reduced [regsub {\n\.ends model_core} $reduced "\nrcmp cmp avss 1k\n.ends model_core"]

set fixed_start [string first ".subckt milcor_fixed " $top_text]
set fixed_end [string first ".ends milcor_fixed" $top_text]
if {$fixed_start < 0 || $fixed_end < 0} {
    fail "netlist/milcor.spice holds no subcircuit milcor_fixed"
}
set fixed [string range $top_text $fixed_start [expr {$fixed_end + [string length ".ends milcor_fixed"] - 1}]]
set fixed [string map {".subckt milcor_fixed " ".subckt model_fixed " ".ends milcor_fixed" ".ends model_fixed"} $fixed]
set fixed [regsub { milcor_core\n} $fixed " model_core\n"]
set models [join [regexp -all -inline -line {^\.model .*$} $top_text] \n]

# block runs
set blocks [dict create]
set blocks [dict merge $blocks [simulate exc [deck_text "milcor model bench: excitation at every code" [fill $exc_deck]]]]
set blocks [dict merge $blocks [simulate pga [deck_text "milcor model bench: pga closed loop and noise" [fill $pga_deck]]]]
set blocks [dict merge $blocks [simulate caps [deck_text "milcor model bench: capacitances" [fill $cap_deck]]]]
set blocks [dict merge $blocks [simulate comparator [deck_text "milcor model bench: comparator trip point" [fill $comparator_deck]]]]

# the pga output sits at vcm in the on window and 250 mV above it in the off window at 10 kohm;
# the transfer is taken at those levels, because the down and up steps need not scale alike
set on_level [expr {[dict get $blocks vcm] - [dict get $blocks vzero]}]
set off_level [expr {$on_level + 0.25}]
set transfer_text [string map [list @sequencer_models@ $models @reduced_core@ $reduced @sequencer@ $fixed \
    @on_level@ $on_level @off_level@ $off_level @options@ $options] $transfer_deck]
set blocks [dict merge $blocks [simulate transfer [deck_text "milcor model bench: integrator transfers in one m = 8 frame" $transfer_text]]]

foreach flag {cmp_not_set cmp_range_low_high cmp_range_high_low frame_late transfer_missing} {
    if {[dict exists $blocks $flag]} {
        fail "block run flagged $flag"
    }
}
set exc_names {}
for {set k 0} {$k < 64} {incr k} { lappend exc_names exc_$k }
need $blocks [list {*}$exc_names exc_half vcm vzero pga_gain pga_fc_bw0 pga_fc_bw1 cap_unit cap_feedback cap_store \
    cmp_offset cmp_hysteresis a_down a_up b_down b_up]

# integrator gain and switch charge per transfer: a down step is -n k on_level + z and an up
# step n k off_level + z, with n = 2 units at m = 8
set units 2
foreach bank {a b} {
    set down [dict get $blocks ${bank}_down]
    set up [dict get $blocks ${bank}_up]
    set gain [expr {($up - $down) / ($units * ($on_level + $off_level))}]
    dict set blocks int_unit_$bank $gain
    dict set blocks int_zero_$bank [expr {($up + $down - $units * $gain * ($off_level - $on_level)) / 2.0}]
}
dict set blocks int_zero [expr {([dict get $blocks int_zero_a] + [dict get $blocks int_zero_b]) / 2.0}]

# noise fit below the pga's roll-off
set fit_output ""
if {[catch {exec python3 -m noise --spectrum [file join $dir pga_noise.txt] --m 8 \
        --fc [dict get $blocks pga_fc_bw1] --gain [dict get $blocks pga_gain] --walk 2>@1} fit_output]} {
    fail "noise fit failed: $fit_output"
}
foreach line [split $fit_output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
        dict set blocks fit_$key $value
    }
}
need $blocks {fit_k_th fit_k_1f fit_e_fit fit_e_sigma fit_fit_rms_db fit_band_low_hz fit_band_high_hz}

# the reading's own noise: the noise bench's deck and post step at the corner, taken back to
# vzero per sample, the summing node per transfer beyond the units' kT/C, the output in hold
# and the offset store, each at m = 8
set noise_text [read_file [file join $root benches noise.sp]]
set noise_text [regsub {\n\.end\s*$} [string range $noise_text [expr {[string first \n $noise_text] + 1}] end] ""]
simulate terms [deck_text "milcor model bench: the reading's own noise" $noise_text]
set files {}
foreach {option name} {--spectrum dump --exc-on pin --vzero vzero --transfer transfer --hold hold --store store} {
    lappend files $option [file join $dir noise_$name.txt]
}
if {[catch {exec python3 -m noise {*}$files --circuit [file join $dir circuit.txt] --bank-samples 3 \
        --m 8 --t-cms 5e-6 --gap 1 --hold-cycles 8 --temp-c $temperature 2>@1} terms_output]} {
    fail "noise terms failed: $terms_output"
}
foreach line [split $terms_output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
        dict set blocks terms_$key $value
    }
}
need $blocks {terms_ktc_gain terms_vzero_uv terms_transfer_uv terms_hold_uv terms_store_uv terms_hold_gain}
set gain [dict get $blocks terms_ktc_gain]
set per_sample [expr {sqrt(2.0 / 8)}]
set moving [expr {[dict get $blocks terms_transfer_uv] * 1e-6 * $gain / $per_sample}]
set units_ktc [expr {1.380649e-23 * ($temperature + 273.15) / (2 * [dict get $blocks cap_unit])}]
dict set blocks vzero_noise [expr {[dict get $blocks terms_vzero_uv] * 1e-6 * $gain / $per_sample}]
dict set blocks int_transfer [expr {sqrt(max($moving ** 2 - $units_ktc, 0.0))}]
dict set blocks int_hold [expr {[dict get $blocks terms_hold_uv] * 1e-6 * $gain}]
dict set blocks int_store [expr {[dict get $blocks terms_store_uv] * 1e-6 * $gain / (2.0 + [dict get $blocks terms_hold_gain])}]

# parameter file
set params [file join $dir model.params]
set handle [open $params w]
puts $handle "# block runs of benches/model.tcl at $::env(SIGNOFF_CORNER)"
for {set k 0} {$k < 64} {incr k} {
    puts $handle "exc_$k [dict get $blocks exc_$k]"
}
foreach {name key} {
    exc_half exc_half pga_gain pga_gain pga_fc_bw0 pga_fc_bw0 pga_fc_bw1 pga_fc_bw1
    noise_kth fit_k_th noise_k1f fit_k_1f noise_e fit_e_fit cap_unit cap_unit cap_feedback cap_feedback
    cap_store cap_store int_unit_a int_unit_a int_unit_b int_unit_b int_zero int_zero
    cmp_offset cmp_offset vcm vcm vzero vzero vzero_noise vzero_noise int_transfer int_transfer
    int_hold int_hold int_store int_store
} {
    puts $handle "$name [dict get $blocks $key]"
}
puts $handle "temp $temperature"
close $handle

# model runs
proc run_model {arguments} {
    set command [list tclsh [file join $::root model run.tcl] --params $::params {*}$arguments]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "model run [join $arguments] failed: $output"
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set result $key $value
        }
    }
    return $result
}

if {![file exists [file join $root model run.tcl]]} {
    fail "model/run.tcl is missing, so the channel model cannot run"
}
# the transistors are silent in a transient, so the reading is compared without the model's noise
set reading [run_model [list --rsense $rsense --m $order --bw $bandwidth --noise 0]]
need $reading {reading_mv trim_code ready}
if {[dict get $reading ready] != 1} {
    fail "the model never raised ready"
}
set model_mv [dict get $reading reading_mv]
set ideal_mv [expr {$full_scale_mv * $rsense / 20000.0}]


# figures
proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

figure model_mv $model_mv
figure model_trim_code [dict get $reading trim_code]
figure midscale_error_pct [expr {abs($model_mv - $ideal_mv) / $full_scale_mv * 100.0}]
figure noise_e [dict get $blocks fit_e_fit]
figure noise_e_sigma [dict get $blocks fit_e_sigma]
figure e_exceeds_one [expr {[dict get $blocks fit_e_fit] > 1.0 ? 1 : 0}]
figure fit_rms_db [dict get $blocks fit_fit_rms_db]
figure fit_band_low_hz [dict get $blocks fit_band_low_hz]
figure fit_band_high_hz [dict get $blocks fit_band_high_hz]
figure pga_gain [dict get $blocks pga_gain]
foreach name {vzero transfer hold store} {
    figure bench_${name}_uv [dict get $blocks terms_${name}_uv]
}
figure pga_fc_bw1_khz [expr {[dict get $blocks pga_fc_bw1] / 1e3}]
figure pga_fc_bw0_khz [expr {[dict get $blocks pga_fc_bw0] / 1e3}]
figure int_unit_a [dict get $blocks int_unit_a]
figure int_unit_b [dict get $blocks int_unit_b]
figure int_zero_uv [expr {[dict get $blocks int_zero] * 1e6}]
figure cmp_offset_mv [expr {[dict get $blocks cmp_offset] * 1e3}]
figure cmp_hysteresis_mv [expr {[dict get $blocks cmp_hysteresis] * 1e3}]

if {$full} {
    # lowest noise over m and bandwidth at 20 kohm; each figure is the rms of noise_frames frames,
    # so its relative standard error is about 1/sqrt(2 (frames - 1)) for independent frames
    set best ""
    foreach m $noise_orders {
        foreach b {0 1} {
            set result [run_model [list --rsense 20000 --m $m --bw $b --frames $noise_frames --seed $noise_seed]]
            need $result {noise_uv}
            set value [dict get $result noise_uv]
            puts stderr "model noise m = $m bw = $b: $value uV"
            if {$best eq "" || $value < $best} {
                set best $value
                set best_m $m
                set best_bw $b
            }
        }
    }
    # a second seed at the best setting shows the spread that correlated 1/f frames add
    set again [run_model [list --rsense 20000 --m $best_m --bw $best_bw --frames $noise_frames --seed [expr {$noise_seed + 1}]]]
    need $again {noise_uv}
    set spread [expr {abs([dict get $again noise_uv] - $best) / 2.0}]
    set sigma [expr {max($best / sqrt(2.0 * ($noise_frames - 1)), $spread)}]
    figure best_noise_uv $best
    figure best_noise_m $best_m
    figure best_noise_bw $best_bw
    figure best_noise_second_seed_uv [dict get $again noise_uv]
    figure best_noise_sigma_uv $sigma

    set circuit [finish_simulation whole]
    need $circuit {ready_at reading_mv trim_code}
    if {[dict get $circuit ready_at] + 30e-6 > $stop} {
        fail "ready rose at [dict get $circuit ready_at] s, too late for a reading before $stop s"
    }
    set transistor_mv [dict get $circuit reading_mv]
    figure transistor_mv $transistor_mv
    figure transistor_trim_code [dict get $circuit trim_code]
    figure agreement_pct_fs [expr {abs($model_mv - $transistor_mv) / $full_scale_mv * 100.0}]
}
