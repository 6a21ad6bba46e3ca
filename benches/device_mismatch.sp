read stack on-current spread under local mismatch

*-------------------------------------------------------------------------------
* device_mismatch.sp  read stack current spread under mismatch
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
.param vdd=1.2
VDD  vdd  0  {vdd}

*-------------------------------------------------------------------------------
* Read stack, access over data, as drawn in the bitcell
*-------------------------------------------------------------------------------
.subckt stack RBL VDD VSS
XACCESS  RBL  VDD  RS   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.102p  as=0.051p  pd=1.28u  ps=0.64u
XDATA    RS   VDD  VSS  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ad=0.051p  as=0.102p  pd=0.64u  ps=1.28u
.ends

*-------------------------------------------------------------------------------
* Twenty stacks, each on its own meter
*-------------------------------------------------------------------------------
* Every instance draws its own mismatch, so one run gives twenty cells.
V0   vdd  d0   0
X0   d0   vdd  0  stack
V1   vdd  d1   0
X1   d1   vdd  0  stack
V2   vdd  d2   0
X2   d2   vdd  0  stack
V3   vdd  d3   0
X3   d3   vdd  0  stack
V4   vdd  d4   0
X4   d4   vdd  0  stack
V5   vdd  d5   0
X5   d5   vdd  0  stack
V6   vdd  d6   0
X6   d6   vdd  0  stack
V7   vdd  d7   0
X7   d7   vdd  0  stack
V8   vdd  d8   0
X8   d8   vdd  0  stack
V9   vdd  d9   0
X9   d9   vdd  0  stack
V10  vdd  d10  0
X10  d10  vdd  0  stack
V11  vdd  d11  0
X11  d11  vdd  0  stack
V12  vdd  d12  0
X12  d12  vdd  0  stack
V13  vdd  d13  0
X13  d13  vdd  0  stack
V14  vdd  d14  0
X14  d14  vdd  0  stack
V15  vdd  d15  0
X15  d15  vdd  0  stack
V16  vdd  d16  0
X16  d16  vdd  0  stack
V17  vdd  d17  0
X17  d17  vdd  0  stack
V18  vdd  d18  0
X18  d18  vdd  0  stack
V19  vdd  d19  0
X19  d19  vdd  0  stack

.op
.control
set num_threads=1
run

* spread over the twenty stacks
let istack = vector(20)
let k = 0
while k < 20
  let istack[k] = abs(i(V{$&k})) * 1e6
  let k = k + 1
end
let istack_mean = mean(istack)
let istack_sigma = sqrt(mean((istack - istack_mean)^2) * 20 / 19)
let istack_sigma_pct = 100 * istack_sigma / istack_mean
let istack_min = vecmin(istack)
let istack_first = istack[0]
echo "istack_first_ua = $&istack_first"
echo "istack_mean_ua = $&istack_mean"
echo "istack_min_ua = $&istack_min"
echo "istack_sigma_pct = $&istack_sigma_pct"
.endc
.end
