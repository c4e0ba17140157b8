* ravagc test-mode decode
.subckt test_ctrl TEST S2 S2B S3 S3B EN ENB VDD VSS
* input stage
xin tb TEST VDD VSS sg13g2_inv_1
xtrue t tb VDD VSS sg13g2_inv_1

* switch drivers
xs2 S2 tb VDD VSS sg13g2_inv_1
xs2b S2B t VDD VSS sg13g2_inv_1
xs3 S3 tb VDD VSS sg13g2_inv_1
xs3b S3B t VDD VSS sg13g2_inv_1

* loop filter enable
xen EN t VDD VSS sg13g2_inv_1
xenb ENB tb VDD VSS sg13g2_inv_1
.ends test_ctrl
