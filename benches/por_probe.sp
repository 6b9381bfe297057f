* Power-on reset bench, probe: the VDDL level from which a level shifter switches.
* PROBE
* A shifter that is never forced, into a switch gate, toggled by the bench with VDDL held at one level.
* Its supply stays at 0 V until the control section bisects the level from which it switches.
vprobe_vddl probe_vddl_src 0 dc 0
vprobe_vddh probe_vddh_src 0 dc {vddh}
vprobe_top probe_top 0 dc {vdd}
vprobe probe_src 0 pwl(0 0 100n 0 102n {vdd} 250n {vdd} 252n 0 400n 0 402n {vdd})
rprobe_vddl probe_vddl_src probe_vddl 1
rprobe_vddh probe_vddh_src probe_vddh 1
cprobe_vddl probe_vddl 0 10p
cprobe_vddh probe_vddh 0 10p
rprobe probe_src probe_in 50
xprobe_buffer probe_line probe_in probe_vddl 0 sg13g2_buf_2
cprobe_line probe_line 0 5f
xprobe probe_line probe_driven 0 0 probe_vddl probe_vddh 0 level_shifter
cprobe_driven probe_driven 0 40f
xprobe_r probe_driven probe_gate 0 rhigh w=0.5u l=4.762u b=0
xprobe_m 0 probe_gate 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 as=57p ad=57p ps=31.4u pd=31.4u

.save v(probe_gate)
.control
* PROBE LEVEL
* Each trial runs 0.55 us with the probe's VDDL held. The probe
* works at a level when its gate is within 10% of the rail 100 ns after the falling and the second
* rising edge. The level is bisected to 4 mV. Steps are held to 5 ns, where the default would hold
* them to the 1 ns print step, for the same level in three quarters of the time.
let level = @vprobe_top[dc]
set top = "$&level"
let level = @vprobe_vddh[dc]
set rail = "$&level"
set low = 0.3
set high = $top
set trial = $top
set found = 1
let gap = $high - $low
while gap > 0.004
  alter @vprobe_vddl[dc] = $trial
  destroy all
  tran 1n 0.55u 0 5n
  meas tran after_fall find v(probe_gate) at=350n
  meas tran after_rise find v(probe_gate) at=500n
  let works = (after_fall le 0.1*$rail) and (after_rise ge 0.9*$rail)
  if works
    set high = $trial
  else
    if $trial eq $top
      set found = 0
      break
    end
    set low = $trial
  end
  let middle = ($low + $high)/2
  set trial = "$&middle"
  let gap = $high - $low
end
if $found
  echo "$high" > por_probe.txt
else
  echo "the probe does not switch at full VDDL" > por_probe.txt
end
.endc
.end
