noise_pair  lone res_xhigh_po against 4kT/R
* -----------------------------------------------------------------------------
* noise_pair.sp  lone res_xhigh_po, noise with and without its pair
* -----------------------------------------------------------------------------
* One segment of the bias reference resistor, fed 1 uA from a current
* source, so its output noise is 4kTR once the body is counted.
.subckt lone top bottom
xsegment top bottom bottom sky130_fd_pr__res_xhigh_po_0p35 l=13.55
.ends lone

ifeed 0 top dc 1u ac 1
xlone top 0 lone

.control
set num_threads=1
set numdgt=12
op
let lone_v = v(top)
let lone_ohm = lone_v / 1u
print lone_ohm lone_v

* bench/noise_pair.py sets the noise pair here
noise v(top) ifeed dec 1 1k 10k 1
setplot noise1
let density = onoise_spectrum[0]
print density
.endc
.end
