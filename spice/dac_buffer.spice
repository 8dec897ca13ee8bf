* Jamtic DAC buffer: opamp in unity gain driving the reservoir through R_iso
.subckt dac_buffer VDD VSS en enb ib_buf vdac vres

* feedback from the opamp output, ahead of R_iso
Xopamp VDD VSS en enb ib_buf vdac out out dac_opamp
Xload out vres VSS dac_load

.ends dac_buffer
