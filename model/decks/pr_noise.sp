* pr_noise: photoreceptor noise at vpix, four photocurrents a decade from 10 pA to 1 uA
.include $ROOT/benches/refs.inc
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/pr_fixture.inc
.param current=1e-11

* An ideal current source is silent in .noise, so the photocurrent's shot noise is added here. A
* resistor of 2kT/(qI) shorted by a 0 V source carries no DC current, and its 4kT/R noise current
* is 2qI. The controlled source copies it into pd. kelvin is set by the script that runs the deck,
* because the resistor's value can't be written with temper.
Rshot shot 0 {2*1.380649e-23*kelvin/(1.602176634e-19*current)}
Vshot shot 0 0
Fshot pd 0 Vshot 1

* vpix carries Cs and its wiring while it samples
Cload vpix 0 23f

* the noise analysis wants an input source with an AC value
Vac ac_in 0 dc 0 ac 1
Rac ac_in 0 1k

.control
let index = 0
foreach current 1.0000e-11 1.7783e-11 3.1623e-11 5.6234e-11 1.0000e-10 1.7783e-10 3.1623e-10 5.6234e-10 1.0000e-09 1.7783e-09 3.1623e-09 5.6234e-09 1.0000e-08 1.7783e-08 3.1623e-08 5.6234e-08 1.0000e-07 1.7783e-07 3.1623e-07 5.6234e-07 1.0000e-06
  alterparam current=$current
  reset
  let exponent = log10($current)
  alter vdecade dc = $&exponent
  noise v(vpix) vac dec 10 0.1 10g
  setplot previous
  set name = pr_noise_{$&index}.txt
  wrdata $name onoise_spectrum
  let index = index + 1
end
.endc
.end
