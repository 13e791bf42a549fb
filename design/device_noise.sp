gate-referred noise density of the core devices at 100 kHz

.include header.spice
.include stack.spice
.param length=1

* common-source stages at |Vds| = 0.6 V, body at the source, the pfet mirrored below ground
* The gate source is the noise input. A 1 GH inductor holds the drain at DC only, so that at
* 100 kHz the stage has no load but the device itself.
xn ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=5 l={length} nf=1
vngate ngate 0 dc 0 ac 1
vndrain nhold 0 0.6
lndrain nhold ndrain 1e9

xp pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=5 l={length} nf=1
vpgate pgate 0 dc 0 ac 1
vpdrain phold 0 -0.6
lpdrain phold pdrain 1e9

* stacked nfet, two fingers of W = 5 um in series, body on ground, held likewise
xslower smiddle sgate 0 0 sky130_fd_pr__nfet_01v8 w=5 l={nfet_lower} nf=1
xsupper sdrain sgate smiddle 0 sky130_fd_pr__nfet_01v8 w=5 l={nfet_upper} nf=1
vsgate sgate 0 dc 0 ac 1
vsdrain shold 0 0.6
lsdrain shold sdrain 1e9

.control
set num_threads=1
foreach length 0.5 1 2 4 8 12 16 20
  alterparam length = $length
  reset

  * nfet gate voltage of each current, log-linear between the points of a 1 mV sweep
  destroy all
  dc vngate 0 1.8 1m
  foreach density 0.01 0.02 0.05 0.1 0.2 0.5 1 2 5 10
    setplot dc1
    let target = $density * 5e-6
    let gates = v(ngate)
    let drain = abs(i(vndrain))
    let high = mean(drain lt target) * length(drain)
    if high lt length(drain)
      let low = high - 1
      let gate = gates[low] + (gates[high] - gates[low]) * ln(target / drain[low]) / ln(drain[high] / drain[low])
      alter vngate dc = $&gate
      op
      let vgs = abs(v(ngate))
      let vds = abs(v(ndrain))
      let id = abs(@m.xn.msky130_fd_pr__nfet_01v8[id])
      let gm = @m.xn.msky130_fd_pr__nfet_01v8[gm]
      echo "bias nfet $length $density $&vgs $&vds $&id $&gm"
      noise v(ndrain) vngate lin 1 100k 100k 1
      let total = inoise_spectrum
      let flicker = inoise_spectrum * onoise.m.xn.msky130_fd_pr__nfet_01v8.1overf / onoise_spectrum
      echo "noise nfet $length $density $&total $&flicker"
    else
      echo "beyond nfet $length $density"
    end
  end

  * pfet likewise
  destroy all
  alter vngate dc = 0
  dc vpgate 0 -1.8 -1m
  foreach density 0.01 0.02 0.05 0.1 0.2 0.5 1 2 5 10
    setplot dc1
    let target = $density * 5e-6
    let gates = v(pgate)
    let drain = abs(i(vpdrain))
    let high = mean(drain lt target) * length(drain)
    if high lt length(drain)
      let low = high - 1
      let gate = gates[low] + (gates[high] - gates[low]) * ln(target / drain[low]) / ln(drain[high] / drain[low])
      alter vpgate dc = $&gate
      op
      let vgs = abs(v(pgate))
      let vds = abs(v(pdrain))
      let id = abs(@m.xp.msky130_fd_pr__pfet_01v8[id])
      let gm = @m.xp.msky130_fd_pr__pfet_01v8[gm]
      echo "bias pfet $length $density $&vgs $&vds $&id $&gm"
      noise v(pdrain) vpgate lin 1 100k 100k 1
      let total = inoise_spectrum
      let flicker = inoise_spectrum * onoise.m.xp.msky130_fd_pr__pfet_01v8.1overf / onoise_spectrum
      echo "noise pfet $length $density $&total $&flicker"
    else
      echo "beyond pfet $length $density"
    end
  end
  alter vpgate dc = 0
end

* stacked nfet, with the flicker noise of both fingers
destroy all
dc vsgate 0 1.8 1m
foreach density 0.01 0.02 0.05 0.1 0.2 0.5 1 2 5 10
  setplot dc1
  let target = $density * 5e-6
  let gates = v(sgate)
  let drain = abs(i(vsdrain))
  let high = mean(drain lt target) * length(drain)
  if high lt length(drain)
    let low = high - 1
    let gate = gates[low] + (gates[high] - gates[low]) * ln(target / drain[low]) / ln(drain[high] / drain[low])
    alter vsgate dc = $&gate
    op
    let vgs = v(sgate)
    let vds = v(sdrain)
    let id = @m.xsupper.msky130_fd_pr__nfet_01v8[id]
    let gm1 = @m.xslower.msky130_fd_pr__nfet_01v8[gm]
    let gds1 = @m.xslower.msky130_fd_pr__nfet_01v8[gds]
    let gmb1 = @m.xslower.msky130_fd_pr__nfet_01v8[gmbs]
    let gm2 = @m.xsupper.msky130_fd_pr__nfet_01v8[gm]
    let gds2 = @m.xsupper.msky130_fd_pr__nfet_01v8[gds]
    let gmb2 = @m.xsupper.msky130_fd_pr__nfet_01v8[gmbs]
    echo "stack nfet $density $&vgs $&vds $&id $&gm1 $&gds1 $&gmb1 $&gm2 $&gds2 $&gmb2"
    noise v(sdrain) vsgate lin 1 100k 100k 1
    let total = inoise_spectrum
    let flicker = inoise_spectrum * sqrt(onoise.m.xslower.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xsupper.msky130_fd_pr__nfet_01v8.1overf^2) / onoise_spectrum
    echo "noise nfet stack $density $&total $&flicker"
  else
    echo "beyond nfet stack $density"
  end
end
alter vsgate dc = 0
.endc
.end
