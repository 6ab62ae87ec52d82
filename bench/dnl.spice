Weight DAC DNL and INL, I and Q DACs through the output cascodes

.include netlist/canceller.spice
.include bench/fixture.spice

vsupply vdd 0 {vdd}

* TX source, idle
vtx txsrc 0 dc 0
rtx txsrc tap 50

* code drivers
vi5 i_mag5_drive 0 0
vi4 i_mag4_drive 0 0
vi3 i_mag3_drive 0 0
vi2 i_mag2_drive 0 0
vi1 i_mag1_drive 0 0
vi0 i_mag0_drive 0 0
ri5 i_mag5_drive i_mag5 1k
ri4 i_mag4_drive i_mag4 1k
ri3 i_mag3_drive i_mag3 1k
ri2 i_mag2_drive i_mag2 1k
ri1 i_mag1_drive i_mag1 1k
ri0 i_mag0_drive i_mag0 1k
vq5 q_mag5_drive 0 0
vq4 q_mag4_drive 0 0
vq3 q_mag3_drive 0 0
vq2 q_mag2_drive 0 0
vq1 q_mag1_drive 0 0
vq0 q_mag0_drive 0 0
rq5 q_mag5_drive q_mag5 1k
rq4 q_mag4_drive q_mag4 1k
rq3 q_mag3_drive q_mag3 1k
rq2 q_mag2_drive q_mag2 1k
rq1 q_mag1_drive q_mag1 1k
rq0 q_mag0_drive q_mag0 1k

* signs low, en high, fine low
vis i_sign_drive 0 0
vqs q_sign_drive 0 0
ris i_sign_drive i_sign 1k
rqs q_sign_drive q_sign 1k
ven en_drive 0 {vdd}
ren en_drive en 1k
vfine fine_drive 0 0
rfine fine_drive fine 1k

xdut tap outp outn i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0
+ q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en fine vdd 0 canceller

.options klu

.control
* Every vector is made before the first analysis so that it stays in the constant plot.
* Each operating point's plot is destroyed once read. The 128 plots of the extracted core
* otherwise pile up and slowed the run about fivefold.
let code = vector(64)
let current_i = vector(64)
let current_q = vector(64)
let high = 0
let level = 0
let k = 0

op
let high = v(vdd)

* I DAC sweep, Q DAC at zero
let k = 0
while k < 64
  let level = high*(floor(k/32) - 2*floor(k/64))
  alter vi5 dc = $&level
  let level = high*(floor(k/16) - 2*floor(k/32))
  alter vi4 dc = $&level
  let level = high*(floor(k/8) - 2*floor(k/16))
  alter vi3 dc = $&level
  let level = high*(floor(k/4) - 2*floor(k/8))
  alter vi2 dc = $&level
  let level = high*(floor(k/2) - 2*floor(k/4))
  alter vi1 dc = $&level
  let level = high*(k - 2*floor(k/2))
  alter vi0 dc = $&level
  op
  let code[k] = k
  let current_i[k] = i(vsense_p) + i(vsense_n)
  destroy all
  let k = k + 1
end
alter vi5 dc = 0
alter vi4 dc = 0
alter vi3 dc = 0
alter vi2 dc = 0
alter vi1 dc = 0
alter vi0 dc = 0

* Q DAC sweep, I DAC at zero
let k = 0
while k < 64
  let level = high*(floor(k/32) - 2*floor(k/64))
  alter vq5 dc = $&level
  let level = high*(floor(k/16) - 2*floor(k/32))
  alter vq4 dc = $&level
  let level = high*(floor(k/8) - 2*floor(k/16))
  alter vq3 dc = $&level
  let level = high*(floor(k/4) - 2*floor(k/8))
  alter vq2 dc = $&level
  let level = high*(floor(k/2) - 2*floor(k/4))
  alter vq1 dc = $&level
  let level = high*(k - 2*floor(k/2))
  alter vq0 dc = $&level
  op
  let current_q[k] = i(vsense_p) + i(vsense_n)
  destroy all
  let k = k + 1
end

* one "code current" pair a line
setplot const
setscale code
wrdata dnl_i.txt current_i
wrdata dnl_q.txt current_q
.endc
.end
