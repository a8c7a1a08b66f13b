Data retention of the 6T cell: hold butterflies from 800 mV down
.param vdd=1.8
.param steps=125
.csparam steps={steps}

* supply and word line; the bit lines sit on the supply
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 0
xdut vdd vdd wl vdd vss sram6t_cell

* storage node drivers
* One sweep of k gives both curves: up to k = 1 + 1/steps it forces Q to
* k * VDD through 1 mOhm, and from k = 1 + 2/steps it forces QB to
* (k - 1 - 2/steps) * VDD, each side one step past the supply. Altering the
* drivers between two sweeps would cost as much as a sweep under the
* simulator's HSPICE mode.
VK k 0 0
BQ 0 xdut.q I = (v(k) < 1 + 1.5/steps ? 1e3 : 0) * (v(k)*v(vdd) - v(xdut.q))
BQB 0 xdut.qb I = (v(k) < 1 + 1.5/steps ? 0 : 1e3) * ((v(k) - 1 - 2/steps)*v(vdd) - v(xdut.qb))

.control
set wr_singlescale
set wr_vecnames
let points = steps + 2
let kstep = 1/steps
let kstop = 2 + 3.5/steps

* search in mV: 50 mV steps to the first loss, then 5 mV steps down from the
* last supply that held. The fine walk ends at its second loss in a row,
* because a lobe of a fraction of a millivolt can be lost here and held in
* drv-post, which then needs the supply below it.
set mv = 800
set step = 50
set held = 0
set lost = 0
set misses = 0
while $mv >= 100

  * both hold curves at this supply, set by the outer sweep in place of alter;
  * the coarse loss is not simulated twice
  if $mv = $lost
    set holds = 0
  else
    let s = $mv/1000
    dc VK 0 $&kstop $&kstep VDD $&s $&s 1
    set sweep = $curplot
    setplot new
    set curves = $curplot
    let index = vector(const.points)
    setscale index
    let q1 = {$sweep}.v(xdut.q)[0,const.points-1]
    let qb1 = {$sweep}.v(xdut.qb)[0,const.points-1]
    let qb2 = {$sweep}.v(xdut.qb)[const.points,2*const.points-1]
    let q2 = {$sweep}.v(xdut.q)[const.points,2*const.points-1]
    wrdata hold_q_{$mv}.dat q1 qb1
    wrdata hold_qb_{$mv}.dat qb2 q2

    * steer the search only; drv-post judges every curve again. Turned by 45
    * degrees (u = Q - QB, v = Q + QB) both curves are functions of u, and
    * d = v1 - v2 falls through zero at each unstable crossing, so a pair of
    * three crossings falls once and one of five falls twice. Points within
    * two steps of the rail corners are left out, because there the curves
    * meet with microvolts of noise.
    setplot new
    set turned = $curplot
    let u2 = ({$curves}.q2 - {$curves}.qb2)[const.points-1,0]
    let v2 = ({$curves}.q2 + {$curves}.qb2)[const.points-1,0]
    setscale u2
    setplot new
    set judge = $curplot
    let u1 = {$curves}.q1 - {$curves}.qb1
    let v1 = {$curves}.q1 + {$curves}.qb1
    setscale u1
    let d = v1 - interpolate({$turned}.v2)
    let n = length(d)
    let inside = abs(u1) lt ($mv/1000)*(1 - 2/const.steps)
    let above = d gt 0
    let falls = above[0,n-2]*(1 - above[1,n-1])*inside[0,n-2]*inside[1,n-1]
    let holds = mean(falls)*(n - 1) eq 1
    set holds = $&holds
    setplot const
    destroy $sweep $curves $turned $judge
  end

  * next supply
  if $holds
    echo drv search: $mv mV holds
    set held = $mv
    set misses = 0
    let next = $mv - $step
  else
    echo drv search: $mv mV lost
    if $held = 0
      break
    end
    if $step = 50
      set lost = $mv
      set step = 5
      let next = $held - $step
    else
      let misses = $misses + 1
      if $&misses = 2
        break
      end
      set misses = $&misses
      let next = $mv - $step
    end
  end
  set mv = $&next
end
.endc
.end
