* bb_buffer cmrr bench: common-mode rejection at five common modes
*
* Closes the follower for DC alone through a 1 GH inductor from OUT to INN,
* and drives INN for AC through a 1 F capacitor. At each common mode one AC
* run puts 1 V on both inputs, which gives the common-mode gain Ac, and a
* second puts 1 V on INP alone, which gives Ad + Ac/2. Both gains are thus
* taken at the same frequency. Prints the rejection |Ad|/|Ac| at 1 kHz at
* mid-supply and writes it at every common mode, with the figure at 1 Hz, to
* cmrr_table.txt for benches/cmrr_post.py. The probes are top-level nets, so
* the bench runs unchanged on the extracted netlist.
xdut vdd 0 inp inn out bb_buffer
vdd vdd 0 {vdd}
vinp inp 0 dc {vdd/2} ac 1
rload out mid {rload}
cload out mid {cload}
vmid mid 0 {vdd/2}
lfeedback out inn 1e9
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1

* Common modes of 0.1, 0.3, 0.6, 0.9 and 1.1 V at 1.2 V, as shares of VDD
.csparam supply = {vdd}

.control
* Common modes, mid-supply third
compose shares values 0.0833333333333333 0.25 0.5 0.75 0.916666666666667
let common = supply * shares
let count = length(common)
let both_1k_re = vector(count)
let both_1k_im = vector(count)
let both_1hz_re = vector(count)
let both_1hz_im = vector(count)
let inp_1k_re = vector(count)
let inp_1k_im = vector(count)
let inp_1hz_re = vector(count)
let inp_1hz_im = vector(count)

* Two AC runs at each common mode
* The sweep gives 1, 10, 100 and 1000 Hz. Each run solves its own operating
* point, which is most of its time on the extracted netlist.
let index = 0
while index < count
  alter vinp dc = common[index]
  alter @vdrive[acmag] = 1
  ac dec 1 1 1k
  let const.both_1hz_re[const.index] = real(v(out)[0])
  let const.both_1hz_im[const.index] = imag(v(out)[0])
  let const.both_1k_re[const.index] = real(v(out)[3])
  let const.both_1k_im[const.index] = imag(v(out)[3])
  destroy
  alter @vdrive[acmag] = 0
  ac dec 1 1 1k
  let const.inp_1hz_re[const.index] = real(v(out)[0])
  let const.inp_1hz_im[const.index] = imag(v(out)[0])
  let const.inp_1k_re[const.index] = real(v(out)[3])
  let const.inp_1k_im[const.index] = imag(v(out)[3])
  destroy
  let index = index + 1
end

* Rejection in dB
* With 1 V on INP alone the output is Ad + Ac/2, so Ad is that less half
* the output of the first run.
setplot const
let common_mode_1k = both_1k_re + j(both_1k_im)
let common_mode_1hz = both_1hz_re + j(both_1hz_im)
let differential_1k = inp_1k_re + j(inp_1k_im) - common_mode_1k / 2
let differential_1hz = inp_1hz_re + j(inp_1hz_im) - common_mode_1hz / 2
let cmrr_1k = db(differential_1k) - db(common_mode_1k)
let cmrr_1hz = db(differential_1hz) - db(common_mode_1hz)
let differential_1k_db = db(differential_1k)
let common_mode_1k_db = db(common_mode_1k)
let cmrr_1k_db = cmrr_1k[2]
print cmrr_1k_db

* Table for the post script
setscale common
set wr_vecnames
set wr_singlescale
wrdata cmrr_table.txt cmrr_1k cmrr_1hz differential_1k_db common_mode_1k_db
.endc
.end
