gate-referred noise density of the core devices at 100 kHz

.include header.spice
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

.control
set num_threads=1
foreach length 0.5 1 2 4 8 12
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
.endc
.end
