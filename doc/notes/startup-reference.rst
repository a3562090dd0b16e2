Start-up time set by the reference ramp
=======================================

With VREF ramping with VDD to the end of a 1000 us ramp, VDD second, the
output followed the reference and entered the 10 mV band only at the end of
the ramp, 80 us after VDD crossed 1.62 V. No regulator can do better,
because the target itself is still moving. The start-up bench's VREF now
rises with VDD and reaches 0.6 V when VDD crosses 1.62 V (1.62/VDD of the
ramp), the behaviour of a reference that regulates before its supply is in
range, and falls the same way on power-down.
