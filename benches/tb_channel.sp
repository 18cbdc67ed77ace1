channel insertion loss at 1 GHz
.include benches/channel.sp

* REFERENCE SYSTEM, 100 OHM DIFFERENTIAL
vap ap 0 dc 0 ac 0.5
van an 0 dc 0 ac -0.5
rap ap a_in_p 50
ran an a_in_n 50
xbare a_in_p a_in_n a_out_p a_out_n channel
rao_p a_out_p 0 50
rao_n a_out_n 0 50

* WITH PADS AND RECEIVER
vbp bp 0 dc 0 ac 0.5
vbn bn 0 dc 0 ac -0.5
rbp bp b_in_p 50
rbn bn b_in_n 50
xpad_tx b_in_p b_in_n pads
xloaded b_in_p b_in_n b_out_p b_out_n channel
xpad_rx b_out_p b_out_n pads
xterm b_out_p b_out_n rx_term

.control
ac lin 1 1g 1g
let channel_loss_db = -db(2*v(a_out_p,a_out_n))
let channel_loss_pads_db = -db(2*v(b_out_p,b_out_n))
print channel_loss_db
print channel_loss_pads_db
.endc
.end
