Tail cascode implant beside the upper row
=========================================

The same layout failed KLayout's psdm.1 (0.38 um) between the tail cascode
and the upper tail row, and Magic found nothing. Each had its own psdm
0.125 um beyond its diffusion, and the two diffusions stand 0.5 um apart, so
0.25 um was left between the implants. The rows used to share one psdm box
with the cascode, but that box would now also cover the cascode's gate contact
and the PCAS landing below it, since the cascode is mirrored. One psdm box now
spans the cascode and the upper row over the cascode's height only.
