ALFOS CDS stage loop gains, autozero and amplifying configurations, plate and gain-5 stage as loads
* The phases are held static by sequencer levels: p2 (amplifying), then p1 with pa and pb (autozero).
* Every charge-held node gets a DC-only path through a 1 GH inductor to the state that a settled
* transient reaches, as in the noise bench, so the operating point is that of the running chain.
*
* The loops are not broken. An AC current is injected at the OTA inputs and at its outputs in turn,
* and the two runs give the 2x2 impedance matrix Z between those ports with the chain intact. The OTA
* is taken as the only non-reciprocal element between its inputs and outputs (capacitors, switches
* and plate are reciprocal, and the gain-5 stage is a one-port load on the outputs), so the loop gain
* broken at the OTA gates, with the gate load kept on the feedback side, is
*   T = z12 (z12 - z21) / (z11 z22 - z12^2)
* and 1 + T has the closed-loop poles as its zeros. The differential ports are driven and read
* on both halves at once (v = vp - vn, i = (ip - in)/2). The common-mode loop is broken at the
* CMFB hold node cmc, with the output common mode (v = (vp + vn)/2, i = ip + in) as second port.

.include ../cells/alfos_top.sp
.include plate.sp

* Plain gmin stepping fails here, and ngspice's transient fallback leaves the 1 GH paths open,
* so the operating point is found by gmin steps and source stepping alone. Which settings
* converge differs between corners and configurations, so the control section tries three more.
* ngspice still ends in a transient operating point when every try fails, so a held node off
* its path counts as a failed try as much as a common mode off its reference.
.option noopiter gminsteps=200
.csparam logic_high = {vdd18}

* The hints start the outputs and virtual grounds at their references, which helps the
* autozero operating point converge.
.nodeset v(xtop.cdsp)={0.4*vdd} v(xtop.cdsn)={0.4*vdd} v(xtop.xcds.vgp)={0.4*vdd} v(xtop.xcds.vgn)={0.4*vdd}
.nodeset v(outp)={0.5*vdd} v(outn)={0.5*vdd} v(xtop.xgain5.groundp)={0.5*vdd} v(xtop.xgain5.groundn)={0.5*vdd}

* SUPPLIES AND STATIC PHASES
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
ibias ibias 0 10u
vspin spin 0 0
vazc az_cds 0 {vdd18}
vaza az_amp 0 {vdd18}
vrange range 0 0

* PLATE
* zero field and no offset, so the two halves match and the modes stay apart
vfield field 0 0
vofs ofs 0 0
xplate c1 c2 c3 c4 field ofs vh alfos_plate
cwell1 c1 0 0.3p
cwell2 c2 0 0.3p
cwell3 c3 0 0.3p
cwell4 c4 0 0.3p

* CHAIN AND CONVERTER LOAD
xtop vdd vdd18 0 ibias c1 c2 c3 c4 spin az_cds az_amp range outp outn alfos_top
cloadp outp 0 2p
cloadn outn 0 2p

* DC PATHS
* The virtual grounds follow their outputs as in autozero. The CDS hold capacitor keeps
* cmref - VCM1 across it, which the refresh capacitor copies every period.
lcds_p xtop.cdsp xtop.xcds.vgn 1g
lcds_n xtop.cdsn xtop.xcds.vgp 1g
ecmc cmc_dc 0 vol = 'v(xtop.xcds.cmref) - v(xtop.vcm1) + (v(xtop.cdsp) + v(xtop.cdsn))/2'
lcmc cmc_dc xtop.xcds.cmc 1g
lgain5_p outp xtop.xgain5.groundn 1g
lgain5_n outn xtop.xgain5.groundp 1g

* OPERATING POINT PROBES
* Every ac run solves its own operating point and may fall back to a transient one. These
* sources are the DC errors times an AC-only unit, so each ac plot carries the errors of its
* own operating point without loading the chain.
vunit unit 0 dc 0 ac 1
bstate_cm state_cm 0 v = 'max(abs((v(xtop.cdsp) + v(xtop.cdsn))/2 - v(xtop.vcm1)), abs((v(outp) + v(outn))/2 - v(xtop.vcm2))) * v(unit)'
bstate_held state_held 0 v = '(abs(v(xtop.xcds.vgn) - v(xtop.cdsp)) + abs(v(xtop.xcds.vgp) - v(xtop.cdsn)) + abs(v(xtop.xcds.cmc) - v(cmc_dc)) + abs(v(xtop.xgain5.groundn) - v(outp)) + abs(v(xtop.xgain5.groundp) - v(outn))) * v(unit)'

* INJECTION
iinput_p 0 xtop.xcds.vgp dc 0 ac 0
iinput_n xtop.xcds.vgn 0 dc 0 ac 0
ioutput_p 0 xtop.cdsp dc 0 ac 0
ioutput_n xtop.cdsn 0 dc 0 ac 0
ihold 0 xtop.xcds.cmc dc 0 ac 0
ioutcm_p 0 xtop.cdsp dc 0 ac 0
ioutcm_n 0 xtop.cdsn dc 0 ac 0

.control
set num_threads=1

* Which try converges at each corner and configuration, with the merged extraction, is in the
* recorded sweeps.
foreach amplifying 1 0
  if $amplifying eq 0
    set config = autozero
  else
    set config = amplifying
  end

  * OPERATING POINT
  * A failed op leaves no vectors, and a condition that can't be read takes the else branch,
  * so every check below names the running state and fails in its else branch.
  * ngspice starts each op from the state that the last one left, so which try converges
  * would hang on the tries before it. Each try resets the circuit, sets the phases and
  * all of its own settings.
  let running = 0
  foreach try 1 2 3 4
    if running
    else
      reset
      alter vspin dc = $amplifying * logic_high
      alter vazc dc = (1 - $amplifying) * logic_high
      alter vaza dc = (1 - $amplifying) * logic_high
      if $try eq 1
        option gmin=1e-12 gminsteps=200 srcsteps=1
      end
      if $try eq 2
        echo "cds_loop: $config operating point off, trying dynamic gmin stepping with 100 source steps and a junction gmin of 1e-10"
        option gmin=1e-10 gminsteps=1 srcsteps=100
      end
      if $try eq 3
        echo "cds_loop: $config operating point off, trying a junction gmin of 1e-10"
        option gmin=1e-10 gminsteps=200 srcsteps=1
      end
      if $try eq 4
        echo "cds_loop: $config operating point off, trying dynamic gmin stepping with 100 source steps"
        option gmin=1e-12 gminsteps=1 srcsteps=100
      end
      let running = 0
      op
      let cds_cm = (v(xtop.cdsp) + v(xtop.cdsn))/2 - v(xtop.vcm1)
      let gain5_cm = (v(outp) + v(outn))/2 - v(xtop.vcm2)
      let held = abs(v(xtop.xcds.vgn) - v(xtop.cdsp)) + abs(v(xtop.xcds.vgp) - v(xtop.cdsn))
      let held = held + abs(v(xtop.xcds.cmc) - v(cmc_dc))
      let held = held + abs(v(xtop.xgain5.groundn) - v(outp)) + abs(v(xtop.xgain5.groundp) - v(outn))
      let running = abs(cds_cm) <= 0.05 & abs(gain5_cm) <= 0.05 & held <= 1m
      if running
        echo "cds_loop: $config operating point found on try $try"
      end
    end
  end
  echo "cds_loop: $config configuration"
  print cds_cm gain5_cm held
  if running
    echo "cds_loop: both common modes within 50 mV of their references and the held nodes on their DC paths"
  else
    echo "cds_loop: a common mode off its reference or a charge-held node off its DC path, so the operating point is not the running one"
    quit 1
  end
  let phase_error = abs(v(xtop.p1) - (1 - $amplifying) * v(vdd)) + abs(v(xtop.p2) - $amplifying * v(vdd))
  let phase_error = phase_error + abs(v(xtop.pa) - (1 - $amplifying) * v(vdd)) + abs(v(xtop.pb) - (1 - $amplifying) * v(vdd))
  if phase_error <= 0.1
    echo "cds_loop: the phases are at their $config levels"
  else
    echo "cds_loop: the phases are not at their $config levels"
    quit 1
  end

  * DIFFERENTIAL PORTS
  alter iinput_p acmag = 1
  alter iinput_n acmag = 1
  ac dec 40 1k 1g
  if real(v(state_cm)[0]) <= 0.05 & real(v(state_held)[0]) <= 1m
    echo "cds_loop: the ac run kept the running operating point"
  else
    echo "cds_loop: an ac run left the running operating point"
    quit 1
  end
  let port_in = v(xtop.xcds.vgp) - v(xtop.xcds.vgn)
  let port_out = v(xtop.cdsp) - v(xtop.cdsn)
  set run_in = $curplot
  alter iinput_p acmag = 0
  alter iinput_n acmag = 0

  alter ioutput_p acmag = 1
  alter ioutput_n acmag = 1
  ac dec 40 1k 1g
  if real(v(state_cm)[0]) <= 0.05 & real(v(state_held)[0]) <= 1m
    echo "cds_loop: the ac run kept the running operating point"
  else
    echo "cds_loop: an ac run left the running operating point"
    quit 1
  end
  let port_in = v(xtop.xcds.vgp) - v(xtop.xcds.vgn)
  let port_out = v(xtop.cdsp) - v(xtop.cdsn)
  alter ioutput_p acmag = 0
  alter ioutput_n acmag = 0

  let z11 = {$run_in}.port_in
  let z21 = {$run_in}.port_out
  let z12 = port_in
  let z22 = port_out
  let loop_dm = z12 * (z12 - z21) / (z11 * z22 - z12 * z12)
  set run_dm = $curplot

  * COMMON-MODE PORTS
  alter ihold acmag = 1
  ac dec 40 1k 1g
  if real(v(state_cm)[0]) <= 0.05 & real(v(state_held)[0]) <= 1m
    echo "cds_loop: the ac run kept the running operating point"
  else
    echo "cds_loop: an ac run left the running operating point"
    quit 1
  end
  let port_in = v(xtop.xcds.cmc)
  let port_out = (v(xtop.cdsp) + v(xtop.cdsn))/2
  set run_in = $curplot
  alter ihold acmag = 0

  alter ioutcm_p acmag = 0.5
  alter ioutcm_n acmag = 0.5
  ac dec 40 1k 1g
  if real(v(state_cm)[0]) <= 0.05 & real(v(state_held)[0]) <= 1m
    echo "cds_loop: the ac run kept the running operating point"
  else
    echo "cds_loop: an ac run left the running operating point"
    quit 1
  end
  let port_in = v(xtop.xcds.cmc)
  let port_out = (v(xtop.cdsp) + v(xtop.cdsn))/2
  alter ioutcm_p acmag = 0
  alter ioutcm_n acmag = 0

  let z11 = {$run_in}.port_in
  let z21 = {$run_in}.port_out
  let z12 = port_in
  let z22 = port_out
  let loop_cm = z12 * (z12 - z21) / (z11 * z22 - z12 * z12)
  let loop_dm = {$run_dm}.loop_dm

  * PHASE MARGINS
  * A loop must start above 0 dB with negative feedback and cross 0 dB exactly once.
  foreach mode dm cm
    let loop_db = db(loop_{$mode})
    let loop_phase = 180/pi * cph(loop_{$mode})
    let points = length(loop_db)
    let edges = (loop_db[1,points-1] gt 0) - (loop_db[0,points-2] gt 0)
    let falls = mean(edges lt 0) * (points - 1)
    let rises = mean(edges gt 0) * (points - 1)
    let {$mode}_gain_1khz_db = loop_db[0]
    print {$mode}_gain_1khz_db
    if loop_db[0] <= 0
      echo "cds_loop: $config $mode loop below 0 dB at 1 kHz"
      quit 1
    end
    if abs(loop_phase[0]) >= 90
      echo "cds_loop: $config $mode loop phase beyond 90 deg at 1 kHz"
      quit 1
    end
    if falls <> 1 | rises <> 0
      echo "cds_loop: $config $mode loop does not cross 0 dB exactly once"
      quit 1
    end
    meas ac {$mode}_unity_hz when loop_db=0 fall=1
    meas ac unity_phase find loop_phase at={$mode}_unity_hz
    let {$mode}_pm_deg = 180 + unity_phase
    print {$mode}_unity_hz {$mode}_pm_deg
  end
end
.endc
.end
