swaldo StrongARM comparator testbench

.include ../cells/swaldo_strongarm.spice

* Supplies, with the kit cells apart so that vsup feeds the comparator alone
vsup vin 0 {vdd}
vdig vdig 0 {vdd}

* Strobe through a kit buffer, rising at 10 ns and 150 ns
vstrobe strobes 0 pulse(0 {vdd} 10n 200p 200p 20n 140n)
rstrobe strobes strobe 1k
xbuf strobe 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* OTA output: high impedance, 0.2 pF
vp ps 0 1.0
rp ps inp 100k
cp inp 0 0.2p

* Mirror diode node: 5 kOhm with its gate load
* A step source in series presets the latch during the first strobe.
vn ns 0 1.0
vpre nsp ns pulse(0 0 40n 1n 1n 1 2)
rn nsp inn 5k
cn inn 0 0.5p

xdut vin 0 clk inp inn cmp done swaldo_strongarm
xload cmp 0 0 vdig vdig cmpbuf sky130_fd_sc_hd__buf_1
xdoneload done clk 0 0 vdig vdig deciding sky130_fd_sc_hd__and2b_1

.csparam supply = {vdd}

.control
set num_threads=1
save v(cmp) v(inp) v(clk) v(xdut.x) v(xdut.y) i(vsup)
let result = vector(4)
let delay = vector(4)
let idle = 0
let offset = vector(3)
let kick = vector(3)
let case = 0
let point = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let vpv = 0
let vnv = 0
let preset = 0

* Decide +-2 mV at both ends of the common-mode range
* The first strobe presets the latch to the wrong answer, the second decides, and the latch must hold until 200 ns.
* A case that fails reports a delay of 0, so read the delay beside the four flags.
foreach cm 0.8 1.45
  foreach dmv 2 -2
    echo "deciding $dmv mV at $cm V"
    let vpv = $cm + $dmv*0.5e-3
    let vnv = $cm - $dmv*0.5e-3
    let preset = 0.01*$dmv
    alter vp dc = vpv
    alter vn dc = vnv
    alter @vpre[pulse] = [ $&preset 0 40n 1n 1n 1 2 ]
    tran 1n 200n 0 50p
    meas tran pre find v(cmp) at=140n > /dev/null
    meas tran decided find v(cmp) at=165n > /dev/null
    meas tran held find v(cmp) at=199n > /dev/null
    meas tran tclk find time when v(clk)=supply/2 rise=2 > /dev/null
    let expect = $dmv gt 0
    let ok = (pre gt supply/2) eq (1 - expect)
    let ok = ok * ((decided gt supply/2) eq expect) * ((held gt supply/2) eq expect)
    let result[case] = ok
    if ok
      meas tran tcmp find time when v(cmp)=supply/2 cross=last > /dev/null
      let delay[case] = (tcmp - tclk)*1e9
    end
    let case = case + 1
  end
end

* Hold cmp high for 2 us with clk low and average the supply current over the last 1 us
echo "idling with clk low"
alter vp dc = 1.005
alter vn dc = 0.995
alter @vpre[pulse] = [ 0 0 40n 1n 1n 1 2 ]
alter @vstrobe[pulse] = [ 0 $&supply 10n 200p 200p 20n 10u ]
tran 2n 2u
meas tran iidle avg i(vsup) from=1u to=2u > /dev/null
let idle = -iidle*1e9

* Find the switching point by bisection, 13 halvings of +-64 mV
foreach cm 0.8 1.0 1.45
  echo "bisecting at $cm V"
  alter @vpre[pulse] = [ 0 0 40n 1n 1n 1 2 ]
  alter @vstrobe[pulse] = [ 0 $&supply 1n 200p 200p 20n 40n ]
  let low = -64e-3
  let high = 64e-3
  let step = 0
  while step < 13
    let middle = (low + high)/2
    let vpv = $cm + middle/2
    let vnv = $cm - middle/2
    alter vp dc = vpv
    alter vn dc = vnv
    tran 10p 4n
    meas tran xend find v(xdut.x) at=3.9n > /dev/null
    meas tran yend find v(xdut.y) at=3.9n > /dev/null
    meas tran inpstart find v(inp) at=0.9n > /dev/null
    meas tran inpend find v(inp) at=3.9n > /dev/null
    if xend lt yend
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offset[point] = (low + high)/2*1e3
  let kick[point] = abs(inpend - inpstart)*1e3
  let point = point + 1
end

* Report
let value = vecmax(delay)
echo "delay_ns = $&value"
let value = vecmax(abs(offset))
echo "offset_mv = $&value"
let value = offset[0]
echo "offset_cm0v8_mv = $&value"
let value = offset[1]
echo "offset_cm1v0_mv = $&value"
let value = offset[2]
echo "offset_cm1v45_mv = $&value"
let value = vecmax(kick)
echo "kick_mv = $&value"
let value = result[0]
echo "cm0v8_plus2mv_ok = $&value"
let value = result[1]
echo "cm0v8_minus2mv_ok = $&value"
let value = result[2]
echo "cm1v45_plus2mv_ok = $&value"
let value = result[3]
echo "cm1v45_minus2mv_ok = $&value"
let value = idle
echo "idle_na = $&value"
.endc
.end
