# Layout: Magic's generated devices are not centred on their diffusion

The first placements put every device 0.155 um (n) or 0.18 um (p) away from where layout/comparator.tcl expected its source and drain strips, and Magic's full rules then reported 151 errors in the comparator and 58 in the latch (minimum metal1 area and metal1 spacing where the vias missed the strips).

The kit's generator centres a device cell on its outline, and with a gate contact at one end only (`topc 1 botc 0`) that outline is lopsided. Its bare end is the poly end cap on an n device and the n well on a p device, 0.13 um and 0.31 um beyond the diffusion. The script now places each device once with `getcell ... child 0 0`, reads the bounds Magic reports, computes where the diffusion landed from the bare end and moves the device by the difference. Both cells then read zero errors (`make layout` prints the counts).
