* ----------------------------------------------------------------------
* reading: settled frequency of each queued job
* ----------------------------------------------------------------------
* Included after a bench's circuit and queue: runs the jobs queued since.
* Queue (const vectors): jc code, jv control (V), js supply (V), jt
* settling (ns), jf fine (1: half step, tenth reltol), jtemp (C, read
* only with rd_temp set); njob, jnext;
* cmguess (0 at first); jsrc (-1, or the job whose start a repeat takes);
* icst (11 a job), cmst. Results: jfr frequency (GHz; -1 not settled), ja
* differential peak-to-peak (V), jcm common mode (V), jres residual (mV).
* Method (design notes, "Settled readings"): slow nodes start at means.
*   op          targets: each slow node's DC (a gate's is its tap)
*   pass 0      25 ns at the targets: the tank's common mode, where
*               every later pass of the job starts
*   passes 1-4  25 ns: starts moved by (target - mean)/slope (secant,
*               0.7-1.2) until every residual < 0.5 mV (rd_res); mirror
*               gate matched over 3-8 ns
*   reading     jt + 11.5 ns: 20 periods from jt, amplitude within 1%
*               (a repeat: this pass alone)

.control
setplot const
* slow nodes: 0-5 gate pairs, 6-8 switch-node pairs, 9 VCTRL
let tgt = vector(10)
let icn = vector(10)
let icp = vector(10)
let mp = vector(10)
let mn = vector(10)
let k = 0
let vs = 0
let cc = 0
let x0 = 0
let x1 = 0
let x2 = 0
let vcv = 0
let tgi = 0
let ici = 0
let tgm = vector(3)
let pass = 0
let res = 0
* knobs a deck may set first: rd_res, the refining passes' stop (mV,
* 0.5); rd_cm (see pass 0 below); rd_temp, each job at jtemp (C), set
* after every reset (reset reloads the netlist's .temp)
let rtol = 0.5
if $?rd_res
  let rtol = $rd_res
end
if $?rd_temp
  let tj = 0
end
if cmguess = 0
  let cmguess = 0.7*js[jnext]
end
while jnext < njob
  let const.k = jnext
  let const.vs = js[k]
  let const.cc = jc[k]
  let const.x2 = floor(cc/4)
  let const.x1 = floor((cc - 4*x2)/2)
  let const.x0 = (cc - 4*x2 - 2*x1)*vs
  let const.x1 = x1*vs
  let const.x2 = x2*vs
  let const.vcv = jv[k]
  alterparam vsup = $&vs
  alterparam b0v = $&x0
  alterparam b1v = $&x1
  alterparam b2v = $&x2
  alterparam vcv = $&vcv
  reset
  if $?rd_temp
    let const.tj = jtemp[k]
    option temp=$&tj
  end
  * ---- targets: the DC of each slow node
  op
  let i = 0
  while i < 6
    * a gate's DC is its tap (no DC current in R_b); unit 0's tap is VSS
    let const.tgt[i] = v(xcore.xvar.gp$&i)
    let i = i + 1
  end
  let const.tgt[6] = v(xcore.xbank.sa0)
  let const.tgt[7] = v(xcore.xbank.sa1)
  let const.tgt[8] = v(xcore.xbank.sa2)
  let const.tgt[9] = v(vctrl)
  let const.tgi = v(iref)
  let const.ici = tgi
  let i = 0
  while i < 3
    let const.tgm[i] = v(xcore.xbank.m$&i)
    let i = i + 1
  end
  destroy all
  let const.pass = 0
  * rd_cm set: after the first job, the tank starts at the last reading's
  * common mode, with no pass 0
  if $?rd_cm
    if k > 0
      let const.pass = 1
    end
  end
  let const.icn = tgt
  * ---- a job that repeats job jsrc starts where that one did
  let src = jsrc[k]
  if src >= 0
    let i = 0
    while i < 10
      let const.icn[i] = icst[11*src + i]
      let i = i + 1
    end
    let const.ici = icst[11*src + 10]
    let const.cmguess = cmst[src]
    let const.pass = 5
  end
  * ---- pass 0, refining passes 1-4, then the reading (pass 5)
  while pass < 6
    let icm = cmguess
    alterparam icm = $&icm
    alterparam iir = $&ici
    let i = 0
    while i < 3
      let v1 = tgm[i]
      alterparam im$&i = $&v1
      let i = i + 1
    end
    let i = 0
    while i < 10
      let v1 = icn[i]
      if i < 6
        alterparam ig$&i = $&v1
      else
        if i < 9
          let i6 = i - 6
          alterparam is$&i6 = $&v1
        else
          alterparam ivc = $&v1
        end
      end
      let i = i + 1
    end
    reset
    if $?rd_temp
      option temp=$&tj
    end
    if pass = 5
      let i = 0
      while i < 10
        let const.icst[11*k + i] = icn[i]
        let i = i + 1
      end
      let const.icst[11*k + 10] = ici
      let const.cmst[k] = icm
    end
    if pass < 5
      option reltol=1e-4
      tran 10p 25n 0 10p
    else
      let tstop = (jt[k] + 11.5)*1e-9
      if jf[k] = 1
        option reltol=1e-5
        tran 2.5p $&tstop 0 2.5p
      else
        option reltol=1e-4
        tran 5p $&tstop 0 5p
      end
    end
    let vd = v(outp) - v(outn)
    if pass < 5
      let ta = -1
      let tb = -1
      meas tran ta when vd=0 rise=1 td=14n
      meas tran tb when vd=0 rise=15 td=14n
      let const.res = 99
      if ta > 0
        if tb > ta
          if pass = 0
            let vcm = (v(outp) + v(outn))/2
            meas tran mcm avg vcm from=$&ta to=$&tb
            let const.cmguess = mcm
          else
            let i = 0
            while i < 10
              if i < 6
                let vnode = (v(xcore.xvar.gp$&i) + v(xcore.xvar.gn$&i))/2
              else
                if i < 9
                  let i6 = i - 6
                  let vnode = (v(xcore.xbank.sa$&i6) + v(xcore.xbank.sb$&i6))/2
                else
                  let vnode = v(vctrl)
                end
              end
              meas tran mw avg vnode from=$&ta to=$&tb
              let const.mn[i] = mw
              let i = i + 1
            end
            let const.res = 1000*vecmax(abs(tgt - mn))
            * the mirror gate (its mean under swing is not its DC) starts
            * so that its mean over 3-8 ns meets that of the window
            meas tran mi avg v(iref) from=$&ta to=$&tb
            meas tran me avg v(iref) from=3n to=8n
            let const.ici = ici + (mi - me)
            * next start: secant on each node's slope (first pass: slope 1)
            let i = 0
            while i < 10
              let sl = 1
              if pass > 1
                if abs(icn[i] - icp[i]) > 1e-5
                  let sl = (mn[i] - mp[i])/(icn[i] - icp[i])
                end
              end
              let sl = max(0.7, min(1.2, sl))
              let const.icp[i] = icn[i]
              let const.mp[i] = mn[i]
              let const.icn[i] = icn[i] + (tgt[i] - mn[i])/sl
              let i = i + 1
            end
          end
        end
      end
      let const.jres[k] = res
      if pass > 0
        if res < rtol
          let const.pass = 4
        end
      end
    else
      let tread = jt[k]*1e-9
      let tp = -1
      let a1 = -1
      let a2 = -1
      let t1 = tread - 5n
      let t2 = tread + 6.5n
      let t3 = tread + 11.5n
      meas tran tp trig vd val=0 rise=1 td=$&tread targ vd val=0 rise=21 td=$&tread
      meas tran a1 pp vd from=$&t1 to=$&tread
      meas tran a2 pp vd from=$&t2 to=$&t3
      let const.jfr[k] = -1
      let const.ja[k] = a2
      if tp > 0
        if a1 > 0.1
          if abs(a2/a1 - 1) < 0.01
            let const.jfr[k] = 20/tp/1e9
          end
        end
      end
      let vcm = (v(outp) + v(outn))/2
      meas tran mcm avg vcm from=$&t2 to=$&t3
      let const.jcm[k] = mcm
      let const.cmguess = mcm
    end
    destroy all
    let const.pass = pass + 1
  end
  let const.jnext = jnext + 1
end
.endc
