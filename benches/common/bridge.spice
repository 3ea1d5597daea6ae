* easbridge bench bridge

* four 5 kOhm arms, imbalance sets the ratio
.param arm = 5k
.param imbalance = {ratio_mvv / 1000}
rarm1 exp_board inp_board {arm * (1 - imbalance)}
rarm2 inp_board exn_board {arm * (1 + imbalance)}
rarm3 exp_board inn_board {arm * (1 + imbalance)}
rarm4 inn_board exn_board {arm * (1 - imbalance)}
