* ${title}
${models}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4
.param vdd=${vdd} vn=0 ramp=${ramp}

vdd vdd 0 {vdd}
vfirst first_in x pwl(0 0 {ramp} {${first_noise}})
vsecond second_in y pwl(0 0 {ramp} {${second_noise}})
${gates}
.ic v(x)=${x_start} v(y)=${y_start}

.control
set num_threads=1
let lo = 0
let hi = ${top}
let flag = 0
let ylast = ${unset}

* BRACKET
tran ${step} ${stop} 0 ${step}
let yend = ${unset}
meas tran yend find v(y) at=${stop}
let ylast = yend
if abs(yend - ${own}) >= ${half}
  let flag = flag + 1
end
destroy all

if flag = 0
  alterparam vn=${top}
  reset
  tran ${step} ${stop} 0 ${step}
  let yend = ${unset}
  meas tran yend find v(y) at=${stop}
  let ylast = yend
  if abs(yend - ${own}) <= ${lost}
    let flag = flag + 2
  end
  destroy all
end

* BISECTION
if flag = 0
  repeat ${steps}
    let mid = (lo + hi) / 2
    alterparam vn=$$&mid
    reset
    tran ${step} ${stop} 0 ${step}

    * a measure that fails leaves the undecided value in place
    let yend = ${unset}
    meas tran yend find v(y) at=${stop}
    let ylast = yend
    if abs(yend - ${own}) < ${half}
      let lo = mid
    else
      if abs(yend - ${own}) > ${lost}
        let hi = mid
      else
        let flag = flag + 4
      end
    end
    destroy all
    if flag > 0
      break
    end
  end
end

echo POINT loop $$&lo $$&hi $$&flag $$&ylast
.endc
.end
