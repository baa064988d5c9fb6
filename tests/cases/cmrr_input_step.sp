* bb_buffer common-mode rejection from operating points
*
* Holds INN at OUT plus INP less 0.3 V. At INP = 0.3 V this is the follower,
* and a step of INP moves both inputs by nearly the same amount while OUT
* stays within microvolts, so the input difference that holds OUT changes by
* the step over the rejection. Steps INP by 1 mV either way from 0.3 V and
* prints 20·log10(change of the common mode / change of INP less INN). That
* change is tens of nanovolts, so the tolerances are far tighter than
* ngspice's defaults.
xdut vdd 0 inp inn out bb_buffer
vdd vdd 0 {vdd}
vinp inp 0 0.3
vcentre centre 0 0.3
einn inn out inp centre 1
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}
.option reltol=1e-7 vntol=1e-10 abstol=1e-15
.csparam centre = 0.3
.csparam step = 1m

.control
* Both inputs at the centre plus and less the step
let common = vector(2)
let difference = vector(2)
let index = 0
while index < 2
  alter vinp dc = centre + step * (1 - 2 * index)
  op
  let const.common[const.index] = (v(inp) + v(inn)) / 2
  let const.difference[const.index] = v(inp) - v(inn)
  destroy
  let index = index + 1
end
setplot const
let cmrr_dc_db = 20 * log10(abs(common[0] - common[1]) / abs(difference[0] - difference[1]))
let common_step_mv = (common[0] - common[1]) * 1e3
print cmrr_dc_db
print common_step_mv
.endc
.end
