* Charging source on the reference leaf
* The conversion test adds this line to tsense_refquad, so that the reference
* path draws a net current out of VCL that is negative and VCL never falls.
ICHARGE VDD LEAF0 DC 30p
