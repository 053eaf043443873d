* IBIAS mirror mismatch, read after a corner header that loads a _mm section of the kit

.param ibias=25u copies=140
.csparam ibias={ibias}

vdd vdd 0 {vdd}
vtail tail 0 0.3

* MIRROR
* The copy keeps the diode's own W and L and is multiplied with the kit's mult and m, as the kit's
* schematic symbol does, so that its mismatch falls as 1/sqrt(140) and no width term differs.
.subckt mirror tail vdd w=1 l=1
ibias vdd gate {ibias}
xdiode gate gate 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xcopy tail gate 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} mult={copies} m={copies}
.ends

* DIODE SIZES
x1 tail1 vdd mirror w=1 l=1
x2 tail2 vdd mirror w=4 l=1
x3 tail3 vdd mirror w=2 l=2
x4 tail4 vdd mirror w=4 l=2
x5 tail5 vdd mirror w=8 l=2
x6 tail6 vdd mirror w=16 l=2
x7 tail7 vdd mirror w=12 l=3
x8 tail8 vdd mirror w=20 l=4

vsense1 tail tail1 0
vsense2 tail tail2 0
vsense3 tail tail3 0
vsense4 tail tail4 0
vsense5 tail tail5 0
vsense6 tail tail6 0
vsense7 tail tail7 0
vsense8 tail tail8 0

.control
set num_threads=1
setplot const
let sample = 1

* SAMPLES
* Each sample sets its seed and then parses the deck again, because the kit draws its mismatch
* with agauss at parse time. The diode does not see vtail, so its operating point is read after
* the sweep.
repeat 30
  setseed $&const.sample
  mc_source
  dc vtail 0.3 0.5 0.2
  foreach size 1 2 3 4 5 6 7 8
    let ratio = i(vsense$size) / const.ibias
    let ratio_300mv = ratio[0]
    let ratio_500mv = ratio[1]
    let vgs = v(x{$size}.gate)[0]
    let w = @m.x{$size}.xdiode.msky130_fd_pr__nfet_01v8_lvt[w] / 1u
    let l = @m.x{$size}.xdiode.msky130_fd_pr__nfet_01v8_lvt[l] / 1u
    let gm = @m.x{$size}.xdiode.msky130_fd_pr__nfet_01v8_lvt[gm]
    let id = @m.x{$size}.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
    let cgg = @m.x{$size}.xdiode.msky130_fd_pr__nfet_01v8_lvt[cgg]
    let dvt = @m.x{$size}.xdiode.msky130_fd_pr__nfet_01v8_lvt[delvto]
    echo sample $&const.sample w $&w l $&l ratio_300mv $&ratio_300mv ratio_500mv $&ratio_500mv vgs $&vgs gm $&gm id $&id cgg $&cgg dvt $&dvt
  end
  let const.sample = const.sample + 1
end
.endc

.end
