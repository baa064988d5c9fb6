* bb_buffer psrr bench: supply rejection of the unity-gain follower
*
* Holds INP at a common mode with OUT fed back to INN, and drives 1 V of AC
* on VDD in one run and on VSS in the next. The closed-loop gain is 1, so the
* rejection is -20·log10|v(out)|. Runs at mid-supply and at the two ends of
* the pair hand-over, {handover_start} and {handover_end}, which
* benches/psrr.py sets from the sizing's prediction. Prints the rejection at
* 1 kHz and writes it with the figure at 1 Hz to psrr_table.txt. The probes
* are top-level nets and supply sources, so the bench runs unchanged on the
* extracted netlist.
xdut vdd vss inp out out bb_buffer
vdd vdd 0 dc {vdd} ac 0
vss vss 0 dc 0 ac 0
vinp inp 0 {vdd/2}
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}

* Common modes for the control section
.csparam middle = {vdd/2}
.csparam start = {handover_start}
.csparam finish = {handover_end}

.control
* Common modes: mid-supply, then both ends of the hand-over
let common = vector(3)
let common[0] = middle
let common[1] = start
let common[2] = finish
let vdd_1k = vector(3)
let vss_1k = vector(3)
let vdd_1hz = vector(3)
let vss_1hz = vector(3)

* Two AC runs at each common mode
* The sweep gives 1, 10, 100 and 1000 Hz. Each run solves its own operating
* point, which is most of its time on the extracted netlist.
let index = 0
while index < 3
  alter vinp dc = common[index]
  alter @vdd[acmag] = 1
  alter @vss[acmag] = 0
  ac dec 1 1 1k
  let const.vdd_1hz[const.index] = -db(v(out)[0])
  let const.vdd_1k[const.index] = -db(v(out)[3])
  destroy
  alter @vdd[acmag] = 0
  alter @vss[acmag] = 1
  ac dec 1 1 1k
  let const.vss_1hz[const.index] = -db(v(out)[0])
  let const.vss_1k[const.index] = -db(v(out)[3])
  destroy
  let index = index + 1
end

* Figures at 1 kHz
let vdd_1k_db = vdd_1k[0]
let vss_1k_db = vss_1k[0]
let vdd_start_1k_db = vdd_1k[1]
let vss_start_1k_db = vss_1k[1]
let vdd_end_1k_db = vdd_1k[2]
let vss_end_1k_db = vss_1k[2]
print vdd_1k_db
print vss_1k_db
print vdd_start_1k_db
print vss_start_1k_db
print vdd_end_1k_db
print vss_end_1k_db

* Table of both frequencies
setplot const
setscale common
set wr_vecnames
set wr_singlescale
wrdata psrr_table.txt vdd_1k vss_1k vdd_1hz vss_1hz
.endc
.end
