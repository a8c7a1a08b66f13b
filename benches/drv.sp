Data retention of the 6T cell: hold butterflies from 800 mV down
.param vdd=1.8

* supplies, word line and bit lines, set by the search below
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
xdut bl blb wl vdd vss sram6t_cell

* storage node drivers
VFQ fq 0 0
RFQ fq xdut.q 1m
VFQB fqb 0 0
RFQB fqb xdut.qb 1e12

.control
set wr_singlescale
set wr_vecnames

* search in mV: 50 mV steps to the first loss, then 5 mV steps down from the
* last supply that held
set mv = 800
set step = 50
set held = 0
set lost = 0
while $mv >= 100
  let s = $mv/1000
  let h = s/360
  let top = s + 1.5*h
  alter VDD $&s
  alter VBL $&s
  alter VBLB $&s

  * sweep one step past the supply, because the summed steps can end a
  * microvolt short of it and miss the rail corner where the curves meet
  alter RFQ 1m
  alter RFQB 1e12
  dc VFQ 0 $&top $&h
  wrdata hold_q_{$mv}.dat v(xdut.q) v(xdut.qb)
  set first = $curplot
  alter RFQ 1e12
  alter RFQB 1m
  dc VFQB 0 $&top $&h
  wrdata hold_qb_{$mv}.dat v(xdut.qb) v(xdut.q)
  set second = $curplot

  * steer the search only; drv-post judges every curve again. Turned by 45
  * degrees (u = Q - QB, v = Q + QB) both curves are functions of u, and
  * d = v1 - v2 falls through zero at each unstable crossing, so a pair of
  * three crossings falls once and one of five falls twice. Points within
  * two steps of the rail corners are left out, because there the curves
  * meet with microvolts of noise.
  setplot new
  set turned = $curplot
  let n = length({$second}.v(xdut.q))
  let u2 = ({$second}.v(xdut.q) - {$second}.v(xdut.qb))[n-1,0]
  let v2 = ({$second}.v(xdut.q) + {$second}.v(xdut.qb))[n-1,0]
  setscale u2
  setplot new
  set judge = $curplot
  let u1 = {$first}.v(xdut.q) - {$first}.v(xdut.qb)
  let v1 = {$first}.v(xdut.q) + {$first}.v(xdut.qb)
  setscale u1
  let d = v1 - interpolate({$turned}.v2)
  let n = length(d)
  let inside = abs(u1) lt ($mv/1000)*(1 - 2/360)
  let above = d gt 0
  let falls = above[0,n-2]*(1 - above[1,n-1])*inside[0,n-2]*inside[1,n-1]
  let holds = mean(falls)*(n - 1) eq 1
  set holds = $&holds
  setplot $first
  destroy $first $second $turned $judge

  * next supply
  if $holds
    echo drv search: $mv mV holds
    set held = $mv
    let next = $mv - $step
  else
    echo drv search: $mv mV lost
    if $step = 5
      break
    end
    if $held = 0
      break
    end
    set lost = $mv
    set step = 5
    let next = $held - $step
  end
  if $&next = $lost
    break
  end
  set mv = $&next
end
.endc
.end
