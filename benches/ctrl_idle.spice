* controller outputs held low with VDDL down, through the output resistance of a logic cell
rsel0 sel0_l 0 2k
rsel1 sel1_l 0 2k
rovr ovr_l 0 2k
rtv0 tv0_l 0 2k
rtv1 tv1_l 0 2k
rtv2 tv2_l 0 2k
rtv3 tv3_l 0 2k
rsuoff suoff_l 0 2k
rrstn rstn_l 0 2k

