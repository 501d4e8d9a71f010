* olitrip receiver

* Every part is a generator cell, and receiver/parts.spice holds their
* subcircuits. F is the filtered input, A the first-stage drain, B the joint
* of R0 and R1 that M2 pulls to VDD while OUT is low, and S2 and S3 the
* outputs of the second and third stages.
.include parts.spice

.subckt olitrip_receiver IN OUT VDD VSS

* Input filter
XRF IN F VSS olitrip_receiver_rf
XCF F VSS olitrip_receiver_cf

* First stage with its split pull-up and hysteresis bypass
XM0 A F VSS VSS olitrip_receiver_m0
XR0C A C VSS olitrip_receiver_r0c
XR0F C B VSS olitrip_receiver_r0f
XR1 B VDD VSS olitrip_receiver_r1
XM2 B OUT VDD VDD olitrip_receiver_m2

* Second stage, whose source resistor lets its threshold follow VDD
XM3 S2 A VDD VDD olitrip_receiver_m3
XM5 S2 A T2 VSS olitrip_receiver_m5
XR2 T2 VSS VSS olitrip_receiver_r2

* Third stage skewed high, and the strong fourth stage
XS3 S2 S3 VDD VSS olitrip_receiver_s3
XS4 S3 OUT VDD VSS olitrip_receiver_s4

.ends olitrip_receiver
