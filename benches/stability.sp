ravagc stability: Tian probes at the loop-break pairs, normal mode, no signal
.include benches/fixture.spice

* With no signal the AGC loop rails VC at maximum gain, where the servo loop is fastest.
vsp sigp 0 0.75
vsn sign 0 0.75
vtest test_src 0 0
vforce vforce_src 0 0

xdut inp inn outp outn vref ibias test vforce atest vdd 0
+ cmo1 pg1 cmo2 pg2 chgp venvp chgn venvn sap san snp snn scmo scmg channel_open

* probes: voltage from the driving side x to the driven side y, current into y
vp_vga1 cmo1 pg1 dc 0 ac 0
ip_vga1 0 pg1 dc 0 ac 0
vp_vga2 cmo2 pg2 dc 0 ac 0
ip_vga2 0 pg2 dc 0 ac 0
vp_sp sap snp dc 0 ac 0
ip_sp 0 snp dc 0 ac 0
vp_sn san snn dc 0 ac 0
ip_sn 0 snn dc 0 ac 0
vp_scm scmo scmg dc 0 ac 0
ip_scm 0 scmg dc 0 ac 0
vp_detp chgp venvp dc 0 ac 0
ip_detp 0 venvp dc 0 ac 0
vp_detn chgn venvn dc 0 ac 0
ip_detn 0 venvn dc 0 ac 0

* DC load on each hold node: the charging current, from the bleed up to the 4 uA peak that
* the block testbench sees after a step up, stepped in the control block
iloadp venvp 0 dc 0
iloadn venvn 0 dc 0

* A 1 Tohm shunt on every node carries the loaded detector's operating points through gmin
* stepping, where the extracted vga's resistor segments otherwise leave a singular matrix at ff_cold.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vga 1 common mode
alter vp_vga1 acmag = 1
ac dec 20 1 1g
let vx = v(cmo1)
let vy = v(pg1)
wrdata vga1_cm_v.txt vx vy
alter vp_vga1 acmag = 0
alter ip_vga1 acmag = 1
ac dec 20 1 1g
let ip = i(vp_vga1)
wrdata vga1_cm_i.txt ip
alter ip_vga1 acmag = 0

* vga 2 common mode
alter vp_vga2 acmag = 1
ac dec 20 1 1g
let vx = v(cmo2)
let vy = v(pg2)
wrdata vga2_cm_v.txt vx vy
alter vp_vga2 acmag = 0
alter ip_vga2 acmag = 1
ac dec 20 1 1g
let ip = i(vp_vga2)
wrdata vga2_cm_i.txt ip
alter ip_vga2 acmag = 0

* servo differential loop, both output lines driven in antiphase
alter vp_sp acmag = 1
alter vp_sn acmag = -1
ac dec 20 1 1g
let vx = v(sap) - v(san)
let vy = v(snp) - v(snn)
wrdata servo_v.txt vx vy
alter vp_sp acmag = 0
alter vp_sn acmag = 0
alter ip_sp acmag = 1
alter ip_sn acmag = -1
ac dec 20 1 1g
let ip = (i(vp_sp) - i(vp_sn)) / 2
wrdata servo_i.txt ip
alter ip_sp acmag = 0
alter ip_sn acmag = 0

* servo common mode
alter vp_scm acmag = 1
ac dec 20 1 1g
let vx = v(scmo)
let vy = v(scmg)
wrdata servo_cm_v.txt vx vy
alter vp_scm acmag = 0
alter ip_scm acmag = 1
ac dec 20 1 1g
let ip = i(vp_scm)
wrdata servo_cm_i.txt ip
alter ip_scm acmag = 0

* both detector followers, from the bleed current up to the charging current after a step up
foreach side p n
  foreach load 0 0.3u 1u 2u 4u
    alter iload{$side} dc = $load
    alter vp_det{$side} acmag = 1
    ac dec 20 1 1g
    let vx = v(chg{$side})
    let vy = v(venv{$side})
    wrdata det_{$side}_{$load}_v.txt vx vy
    alter vp_det{$side} acmag = 0
    alter ip_det{$side} acmag = 1
    ac dec 20 1 1g
    let ip = i(vp_det{$side})
    wrdata det_{$side}_{$load}_i.txt ip
    alter ip_det{$side} acmag = 0
  end
  alter iload{$side} dc = 0
end
.endc
.end
