* easbridge stepped bench bridge

* Four 5 kOhm arms whose imbalance is the voltage of node imbalance and whose
* resistance scales with the voltage of node arm_scale, both stepped by the bench
* between excitation pulses. The bridge carries current only while excited, so
* each pulse sees one ratio and one arm resistance.
.param arm = 5k
rarm1 exp_board inp_board r = '{arm} * v(arm_scale) * (1 - v(imbalance))'
rarm2 inp_board exn_board r = '{arm} * v(arm_scale) * (1 + v(imbalance))'
rarm3 exp_board inn_board r = '{arm} * v(arm_scale) * (1 + v(imbalance))'
rarm4 inn_board exn_board r = '{arm} * v(arm_scale) * (1 - v(imbalance))'
