* kit mismatch of hv MOS pairs and rppd strings
* ----------------------------------------------------------------------------
* kit_mismatch.sp    Monte Carlo mismatch of MOS pairs and rppd
* ----------------------------------------------------------------------------

.lib cornerRES.lib res_typ_mismatch

* rppd units at 0.1 V
vunit_a unit_a 0 0.1
vunit_b unit_b 0 0.1
xunit_a unit_a 0 0 rppd w=0.5u l=20u
xunit_b unit_b 0 0 rppd w=0.5u l=20u

* rppd strings of 29 units
vstring_a a0 0 2.9
vstring_b b0 0 2.9
xa1  a0  a1  0 rppd w=0.5u l=20u
xa2  a1  a2  0 rppd w=0.5u l=20u
xa3  a2  a3  0 rppd w=0.5u l=20u
xa4  a3  a4  0 rppd w=0.5u l=20u
xa5  a4  a5  0 rppd w=0.5u l=20u
xa6  a5  a6  0 rppd w=0.5u l=20u
xa7  a6  a7  0 rppd w=0.5u l=20u
xa8  a7  a8  0 rppd w=0.5u l=20u
xa9  a8  a9  0 rppd w=0.5u l=20u
xa10 a9  a10 0 rppd w=0.5u l=20u
xa11 a10 a11 0 rppd w=0.5u l=20u
xa12 a11 a12 0 rppd w=0.5u l=20u
xa13 a12 a13 0 rppd w=0.5u l=20u
xa14 a13 a14 0 rppd w=0.5u l=20u
xa15 a14 a15 0 rppd w=0.5u l=20u
xa16 a15 a16 0 rppd w=0.5u l=20u
xa17 a16 a17 0 rppd w=0.5u l=20u
xa18 a17 a18 0 rppd w=0.5u l=20u
xa19 a18 a19 0 rppd w=0.5u l=20u
xa20 a19 a20 0 rppd w=0.5u l=20u
xa21 a20 a21 0 rppd w=0.5u l=20u
xa22 a21 a22 0 rppd w=0.5u l=20u
xa23 a22 a23 0 rppd w=0.5u l=20u
xa24 a23 a24 0 rppd w=0.5u l=20u
xa25 a24 a25 0 rppd w=0.5u l=20u
xa26 a25 a26 0 rppd w=0.5u l=20u
xa27 a26 a27 0 rppd w=0.5u l=20u
xa28 a27 a28 0 rppd w=0.5u l=20u
xa29 a28 0   0 rppd w=0.5u l=20u
xb1  b0  b1  0 rppd w=0.5u l=20u
xb2  b1  b2  0 rppd w=0.5u l=20u
xb3  b2  b3  0 rppd w=0.5u l=20u
xb4  b3  b4  0 rppd w=0.5u l=20u
xb5  b4  b5  0 rppd w=0.5u l=20u
xb6  b5  b6  0 rppd w=0.5u l=20u
xb7  b6  b7  0 rppd w=0.5u l=20u
xb8  b7  b8  0 rppd w=0.5u l=20u
xb9  b8  b9  0 rppd w=0.5u l=20u
xb10 b9  b10 0 rppd w=0.5u l=20u
xb11 b10 b11 0 rppd w=0.5u l=20u
xb12 b11 b12 0 rppd w=0.5u l=20u
xb13 b12 b13 0 rppd w=0.5u l=20u
xb14 b13 b14 0 rppd w=0.5u l=20u
xb15 b14 b15 0 rppd w=0.5u l=20u
xb16 b15 b16 0 rppd w=0.5u l=20u
xb17 b16 b17 0 rppd w=0.5u l=20u
xb18 b17 b18 0 rppd w=0.5u l=20u
xb19 b18 b19 0 rppd w=0.5u l=20u
xb20 b19 b20 0 rppd w=0.5u l=20u
xb21 b20 b21 0 rppd w=0.5u l=20u
xb22 b21 b22 0 rppd w=0.5u l=20u
xb23 b22 b23 0 rppd w=0.5u l=20u
xb24 b23 b24 0 rppd w=0.5u l=20u
xb25 b24 b25 0 rppd w=0.5u l=20u
xb26 b25 b26 0 rppd w=0.5u l=20u
xb27 b26 b27 0 rppd w=0.5u l=20u
xb28 b27 b28 0 rppd w=0.5u l=20u
xb29 b28 0   0 rppd w=0.5u l=20u

.control
* shared settings
let samples = 200
set curplot = new
set scratch = $curplot
* A library name typed on a circbyline line arrives lowercased; a setcs value keeps its case.
setcs mos_library = cornerMOShv.lib

* rppd samples
* `.options seed` re-seeds on every reload so all samples come out equal; `setseed` does not.
setseed 1
let unit_a = vector(samples)
let unit_b = vector(samples)
let string_a = vector(samples)
let string_b = vector(samples)
let index = 0
dowhile index < samples
  reset
  op
  set sample = $curplot
  setplot $scratch
  let unit_a[index] = -0.1 / {$sample}.vunit_a#branch
  let unit_b[index] = -0.1 / {$sample}.vunit_b#branch
  let string_a[index] = -2.9 / {$sample}.vstring_a#branch
  let string_b[index] = -2.9 / {$sample}.vstring_b#branch
  destroy $sample
  let index = index + 1
end
let unit_sigma = stddev(2 * (unit_a - unit_b) / (unit_a + unit_b)) * 100
let string_sigma = stddev(2 * (string_a - string_b) / (string_a + string_b)) * 100

* pmos pair bench
* Each bench is a circuit of its own, so its draws match a deck holding it alone.
circbyline * pmos pairs
circbyline .lib $mos_library mos_tt_mismatch
circbyline vdd vdd 0 2.5
circbyline xlow_a low_a low_a vdd vdd sg13_hv_pmos w=10u l=2u ng=2
circbyline xlow_b low_b low_b vdd vdd sg13_hv_pmos w=10u l=2u ng=2
circbyline xhigh_a high_a high_a vdd vdd sg13_hv_pmos w=10u l=2u ng=2
circbyline xhigh_b high_b high_b vdd vdd sg13_hv_pmos w=10u l=2u ng=2
circbyline ilow_a low_a 0 1u
circbyline ilow_b low_b 0 1u
circbyline ihigh_a high_a 0 20u
circbyline ihigh_b high_b 0 20u
circbyline .end

* pmos samples
setseed 1
let pmos_low = vector(samples)
let pmos_high = vector(samples)
let index = 0
dowhile index < samples
  reset
  op
  set sample = $curplot
  setplot $scratch
  let pmos_low[index] = {$sample}.low_a - {$sample}.low_b
  let pmos_high[index] = {$sample}.high_a - {$sample}.high_b
  destroy $sample
  let index = index + 1
end
let pmos_low_sigma = stddev(pmos_low) * 1000
let pmos_high_sigma = stddev(pmos_high) * 1000

* nmos pair bench
circbyline * nmos pairs
circbyline .lib $mos_library mos_tt_mismatch
circbyline vdd vdd 0 2.5
circbyline xlow_a low_a low_a 0 0 sg13_hv_nmos w=10u l=2u ng=2
circbyline xlow_b low_b low_b 0 0 sg13_hv_nmos w=10u l=2u ng=2
circbyline xhigh_a high_a high_a 0 0 sg13_hv_nmos w=10u l=2u ng=2
circbyline xhigh_b high_b high_b 0 0 sg13_hv_nmos w=10u l=2u ng=2
circbyline ilow_a vdd low_a 1u
circbyline ilow_b vdd low_b 1u
circbyline ihigh_a vdd high_a 20u
circbyline ihigh_b vdd high_b 20u
circbyline .end

* nmos samples
setseed 1
let nmos_low = vector(samples)
let nmos_high = vector(samples)
let index = 0
dowhile index < samples
  reset
  op
  set sample = $curplot
  setplot $scratch
  let nmos_low[index] = {$sample}.low_a - {$sample}.low_b
  let nmos_high[index] = {$sample}.high_a - {$sample}.high_b
  destroy $sample
  let index = index + 1
end
let nmos_low_sigma = stddev(nmos_low) * 1000
let nmos_high_sigma = stddev(nmos_high) * 1000

* printed figures
echo samples = $&samples
echo pmos_1u_sigma_mv = $&pmos_low_sigma
echo pmos_20u_sigma_mv = $&pmos_high_sigma
echo nmos_1u_sigma_mv = $&nmos_low_sigma
echo nmos_20u_sigma_mv = $&nmos_high_sigma
echo rppd_unit_sigma_percent = $&unit_sigma
echo rppd_string_sigma_percent = $&string_sigma
.endc
.end
