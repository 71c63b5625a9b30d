* Inverting driver

* The fingers share their inner diffusions, so the drain has nf/2 strips rounded
* up and the source the rest of the nf + 1.
.subckt driver VDD VSS IN OUT nf=2 wn=0.65 wp=1
xmn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={nf*wn} l=0.15 nf={nf} ad={0.29*wn*floor((nf+1)/2)} as={0.29*wn*(floor(nf/2)+1)} pd={(2*wn+0.58)*floor((nf+1)/2)} ps={(2*wn+0.58)*(floor(nf/2)+1)} $ minimum length for the fastest edge, wn a finger
xmp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={nf*wp} l=0.15 nf={nf} ad={0.29*wp*floor((nf+1)/2)} as={0.29*wp*(floor(nf/2)+1)} pd={(2*wp+0.58)*floor((nf+1)/2)} ps={(2*wp+0.58)*(floor(nf/2)+1)} $ minimum length, wp a finger, sets the rising edge
.ends driver
