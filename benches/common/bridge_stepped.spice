* easbridge stepped bench bridge

* Four 5 kOhm arms whose imbalance is the voltage of node imbalance, which the
* bench steps between excitation pulses. The bridge carries current only while
* excited, so each pulse sees one ratio.
.param arm = 5k
rarm1 exp_board inp_board r = '{arm} * (1 - v(imbalance))'
rarm2 inp_board exn_board r = '{arm} * (1 + v(imbalance))'
rarm3 exp_board inn_board r = '{arm} * (1 + v(imbalance))'
rarm4 inn_board exn_board r = '{arm} * (1 - v(imbalance))'
