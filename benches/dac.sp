* dac bench: code sweep of trim_ia_b5 and trim_ib_b5
* written by rotor_trim.dac from specs/cccta.toml and build/design.toml; rebuild with make, do not edit
.param vdd=1.8
.csparam vhigh={vdd}

* Supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* References: sourced into the nfet array's IBIAS, pulled out of the pfet array's
IREFA VDD IBA 1.10367u
IREFB IBB VSS 2.00874u

* Outputs held at the block's pin voltages
VOUTA OUTA 0 0.68584
VOUTB OUTB 0 0.6948

* Trim bits, shared by both arrays
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
VB3 B3 0 0
VB4 B4 0 0

XIA VDD VSS IBA OUTA B0 B1 B2 B3 B4 trim_ia_b5
XIB VDD VSS IBB OUTB B0 B1 B2 B3 B4 trim_ib_b5

* KLU solves the extracted arrays about three times as fast as the default solver, to the same currents
.options klu

.control
set numdgt=10
set num_threads=1
let codes = 32
let dac_code = vector(codes)
let dac_ia = vector(codes) * 0
let dac_ib = vector(codes) * 0
let code = 0
while code < codes
  let level = vhigh * (floor(code / 1) % 2)
  alter VB0 dc = $&level
  let level = vhigh * (floor(code / 2) % 2)
  alter VB1 dc = $&level
  let level = vhigh * (floor(code / 4) % 2)
  alter VB2 dc = $&level
  let level = vhigh * (floor(code / 8) % 2)
  alter VB3 dc = $&level
  let level = vhigh * (floor(code / 16) % 2)
  alter VB4 dc = $&level
  op
  let dac_ia[code] = -i(VOUTA)
  let dac_ib[code] = i(VOUTB)
  let code = code + 1
end
print dac_code dac_ia dac_ib
.endc
.end
