* bb_buffer supply rejection from operating points
*
* Holds INP at mid-supply with OUT fed back to INN, and moves VDD, then VSS,
* by 1 mV either way from its own level. Prints each supply's rejection,
* 20·log10(2 mV / change of OUT). The change of OUT is a few microvolts, so
* the tolerances are tighter than ngspice's defaults.
xdut vdd vss inp out out bb_buffer
vdd vdd 0 {vdd}
vss vss 0 0
vinp inp 0 {vdd/2}
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}
.option reltol=1e-7 vntol=1e-10 abstol=1e-15
.csparam supply = {vdd}
.csparam step = 1m

.control
* Outputs with VDD high and low, then VSS high and low
let outputs = vector(4)
let levels = vector(4)
let levels[0] = supply + step
let levels[1] = supply - step
let levels[2] = step
let levels[3] = -step
let index = 0
while index < 4
  if index < 2
    alter vdd dc = levels[index]
    alter vss dc = 0
  else
    alter vdd dc = supply
    alter vss dc = levels[index]
  end
  op
  let const.outputs[const.index] = v(out)
  destroy
  let index = index + 1
end
setplot const
let vdd_dc_db = 20 * log10(2 * step / abs(outputs[0] - outputs[1]))
let vss_dc_db = 20 * log10(2 * step / abs(outputs[2] - outputs[3]))
print vdd_dc_db
print vss_dc_db
.endc
.end
