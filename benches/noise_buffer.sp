* noise budget: a buffer's nets held at points of its edge

vdd vdd 0 {vdd}
vaux aux 0 {vdd}
vvbn vbn 0 dc 0
vvbp vbp 0 dc 0
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

* the buffer's devices, every net held by its own source, and the weighted sum of the
* sources' currents as the output rate come from an include

.options gminsteps=50 itl1=500

.control
load points.raw
set points = $curplot
let count = length(vbn)
let nets = $&nets
let j = 0
set filetype = ascii
while j < count
  set k = "$&j"
  let value = vbn[j]
  alter vvbn dc = value
  let value = vbp[j]
  alter vvbp dc = value
  let m = 1
  while m <= nets
    set n = "$&m"
    let series = level$n
    let value = series[j]
    alter vh$n dc = value
    let series = weight$n
    let value = series[j]
    alter ew$n gain = value
    let m = m + 1
  end

  noise v(rate) vdummy dec 1 1e6 1e9 1
  setplot previous
  write point$k

  setplot $points
  let j = j + 1
end
echo RUN_DONE
.endc
.end
