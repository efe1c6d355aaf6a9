Culvo serialiser timing at the ends of the logic's launch window
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_dff.sp
.include circuits/culvo_mux2.sp
.include circuits/culvo_ser.sp

* launch timing
* ck1g rises through mid-rail at every whole ns and rst_n at 4.5 ns, so ck250_tx first rises
* after the ck1g edge at 7 ns. txdelay is measured by a first short run, and word j then leaves
* the logic at that ck250_tx edge + 4 ns * j + launch.
.param launch=1.9n txdelay=0.5n
.param tword={7n + txdelay + launch - 30p}

vsup vdd 0 {vdd}

* 1 GHz bench clock
vck ckgen 0 pulse(0 {vdd} 0.985n 30p 30p 470p 1n)
rck ckgen ck1g 50

* reset
vrst rstgen 0 pwl(0 0 4.47n 0 4.53n {vdd})
rrst rstgen rst_n 2k

* PRBS7 words from the logic, 16 words of 8 bits, d0 first, 60 ps edges
vd0 src0 0 pwl(0 0 12n 0 12.06n {vdd} 16n {vdd} 16.06n 0 20n 0 20.06n {vdd} 24n {vdd} 24.06n 0 36n 0 36.06n {vdd} 52n {vdd} 52.06n 0 60n 0 60.06n {vdd}) td={tword}
vd1 src1 0 pwl(0 0 12n 0 12.06n {vdd} 16n {vdd} 16.06n 0 20n 0 20.06n {vdd} 28n {vdd} 28.06n 0 36n 0 36.06n {vdd} 48n {vdd} 48.06n 0 52n 0 52.06n {vdd} 56n {vdd} 56.06n 0 60n 0 60.06n {vdd}) td={tword}
vd2 src2 0 pwl(0 0 8n 0 8.06n {vdd} 28n {vdd} 28.06n 0 32n 0 32.06n {vdd} 36n {vdd} 36.06n 0 52n 0 52.06n {vdd}) td={tword}
vd3 src3 0 pwl(0 0 12n 0 12.06n {vdd} 16n {vdd} 16.06n 0 24n 0 24.06n {vdd} 28n {vdd} 28.06n 0 36n 0 36.06n {vdd} 44n {vdd} 44.06n 0 48n 0 48.06n {vdd} 56n {vdd} 56.06n 0 60n 0 60.06n {vdd}) td={tword}
vd4 src4 0 pwl(0 0 4n 0 4.06n {vdd} 12n {vdd} 12.06n 0 16n 0 16.06n {vdd} 32n {vdd} 32.06n 0 36n 0 36.06n {vdd} 44n {vdd} 44.06n 0 56n 0 56.06n {vdd}) td={tword}
vd5 src5 0 pwl(0 0 4n 0 4.06n {vdd} 8n {vdd} 8.06n 0 16n 0 16.06n {vdd} 20n {vdd} 20.06n 0 24n 0 24.06n {vdd} 36n {vdd} 36.06n 0 40n 0 40.06n {vdd} 52n {vdd} 52.06n 0 60n 0 60.06n {vdd}) td={tword}
vd6 src6 0 pwl(0 0 0.06n {vdd} 4n {vdd} 4.06n 0 12n 0 12.06n {vdd} 16n {vdd} 16.06n 0 20n 0 20.06n {vdd} 24n {vdd} 24.06n 0 28n 0 28.06n {vdd} 32n {vdd} 32.06n 0 36n 0 36.06n {vdd}) td={tword}
vd7 src7 0 pwl(0 0 24n 0 24.06n {vdd} 28n {vdd} 28.06n 0 48n 0 48.06n {vdd} 56n {vdd} 56.06n 0) td={tword}
rd0 src0 d0 2k
rd1 src1 d1 2k
rd2 src2 d2 2k
rd3 src3 d3 2k
rd4 src4 d4 2k
rd5 src5 d5 2k
rd6 src6 d6 2k
rd7 src7 d7 2k

* input wires (estimates)
cw_d0 d0 0 5f
cw_d1 d1 0 5f
cw_d2 d2 0 5f
cw_d3 d3 0 5f
cw_d4 d4 0 5f
cw_d5 d5 0 5f
cw_d6 d6 0 5f
cw_d7 d7 0 5f

xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g rst_n dout ck250_tx vdd 0 culvo_ser

* loads: logic clock pin, wire to culvo_drv din (estimates)
cload_tx ck250_tx 0 20f
cw_dout dout 0 5f
rw_dout dout dfar 100
cload_din dfar 0 20f

.control
set num_threads=1
* the PWL bits in the order sent, and the crossings of each input
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
compose ncross values 7 9 5 9 7 9 9 4
let bad = 0
let vh = 0.9
let setup = 1
let hold = 1
let tcq = 0
let errors = 0
let compared = 0

* find the real ck250_tx edge
tran 20p 9n
let vsup = -1
meas tran vsup find v(vdd) at=1n > /dev/null
let vh = vsup/2
let ttx = -1
meas tran ttx when v(ck250_tx)=vh rise=1 > /dev/null
if ttx lt 6.5n
  let bad = bad + 1
end
let txdelay = ttx - 7n
alterparam txdelay=$&txdelay
echo "ck250_tx first rises $&ttx s"

foreach late 1.9n 0.4n
  alterparam launch=$late
  reset
  tran 20p 82n

  * capture edges at the flops
  let tcap = -1
  meas tran tcap when v(xser.ck250)=vh rise=1 > /dev/null
  if tcap lt 0
    let bad = bad + 1
  end

  * setup and hold at every d crossing
  let pin = 0
  foreach net d0 d1 d2 d3 d4 d5 d6 d7
    let c = 1
    while c le ncross[pin]
      let tx = -1
      meas tran tx when v($net)=vh cross=$&c > /dev/null
      if tx lt 0
        let bad = bad + 1
      end
      let x = tx - tcap - 4n*floor((tx - tcap)/4n)
      if x lt hold
        let hold = x
      end
      if 4n - x lt setup
        let setup = 4n - x
      end
      let c = c + 1
    end
    let pin = pin + 1
  end

  * clk-to-q of the even-bit retiming flop
  let tc1 = -1
  meas tran tc1 when v(xser.ck1)=vh rise=2 > /dev/null
  let c = 1
  while c le 10
    let tq = -1
    meas tran tq when v(xser.even)=vh cross=$&c > /dev/null
    if tq lt 0
      let bad = bad + 1
    end
    let dq = tq - tc1 - 1n*floor((tq - tc1)/1n)
    if dq gt tcq
      let tcq = dq
    end
    let c = c + 1
  end

  * sample every bit mid-UI at the far end
  * Word j is captured at 11 ns + 4 ns * j and its d0 starts 4.5 ck1g cycles later. The
  * output delay after the ck1g edge is taken from the first dout crossing.
  let tfirst = -1
  meas tran tfirst when v(dfar)=vh cross=1 > /dev/null
  if tfirst lt 0
    let bad = bad + 1
  end
  let skew = tfirst - 0.5n*floor(tfirst/0.5n)
  let k = 0
  while k lt 128
    let ts = 15.5n + 0.5n*k + skew + 0.25n
    let vs = -1
    meas tran vs find v(dfar) at=$&ts > /dev/null
    if vs lt -0.5
      let bad = bad + 1
    end
    let got = vs gt vh
    if got ne bits[k]
      let errors = errors + 1
    end
    let compared = compared + 1
    let k = k + 1
  end
end

* a failed measure leaves its figures unprinted, so their rows error
if bad gt 0
  echo "measurement failed $&bad times, no figures"
else
  let capture_setup_ps = setup*1e12
  let capture_hold_ps = hold*1e12
  let dff_tcq_ps = tcq*1e12
  let bit_errors = errors
  echo "bits compared: $&compared"
  echo "capture_setup_ps = $&capture_setup_ps"
  echo "capture_hold_ps = $&capture_hold_ps"
  echo "bit_errors = $&bit_errors"
  echo "dff_tcq_ps = $&dff_tcq_ps"
end
.endc
.end
