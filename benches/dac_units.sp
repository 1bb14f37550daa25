capacitance of every dac unit, for the model's mismatch
.option num_threads=1

* Two sets of 127 units and a half unit, each its own instance with its own draw. They are plain kit
* capacitors and not the dac block, so that the figure is the kit's mismatch whether the dac is drawn or not.
* first set
xfirst_6_0 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_1 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_2 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_3 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_4 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_5 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_6 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_7 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_8 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_9 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_10 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_11 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_12 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_13 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_14 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_15 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_16 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_17 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_18 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_19 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_20 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_21 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_22 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_23 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_24 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_25 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_26 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_27 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_28 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_29 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_30 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_31 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_32 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_33 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_34 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_35 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_36 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_37 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_38 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_39 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_40 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_41 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_42 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_43 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_44 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_45 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_46 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_47 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_48 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_49 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_50 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_51 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_52 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_53 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_54 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_55 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_56 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_57 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_58 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_59 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_60 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_61 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_62 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_6_63 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_0 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_1 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_2 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_3 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_4 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_5 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_6 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_7 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_8 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_9 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_10 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_11 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_12 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_13 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_14 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_15 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_16 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_17 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_18 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_19 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_20 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_21 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_22 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_23 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_24 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_25 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_26 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_27 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_28 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_29 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_30 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_5_31 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_0 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_1 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_2 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_3 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_4 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_5 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_6 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_7 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_8 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_9 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_10 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_11 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_12 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_13 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_14 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_4_15 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_3_0 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_3_1 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_3_2 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_3_3 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_3_4 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_3_5 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_3_6 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_3_7 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_2_0 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_2_1 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_2_2 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_2_3 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_1_0 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_1_1 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_0_0 first_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xfirst_half first_line 0 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37
rfirst_line first_line 0 1k

* second set
xsecond_6_0 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_1 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_2 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_3 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_4 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_5 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_6 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_7 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_8 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_9 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_10 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_11 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_12 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_13 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_14 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_15 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_16 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_17 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_18 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_19 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_20 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_21 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_22 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_23 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_24 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_25 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_26 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_27 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_28 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_29 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_30 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_31 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_32 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_33 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_34 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_35 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_36 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_37 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_38 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_39 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_40 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_41 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_42 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_43 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_44 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_45 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_46 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_47 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_48 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_49 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_50 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_51 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_52 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_53 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_54 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_55 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_56 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_57 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_58 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_59 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_60 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_61 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_62 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_6_63 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_0 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_1 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_2 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_3 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_4 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_5 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_6 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_7 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_8 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_9 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_10 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_11 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_12 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_13 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_14 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_15 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_16 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_17 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_18 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_19 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_20 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_21 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_22 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_23 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_24 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_25 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_26 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_27 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_28 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_29 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_30 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_5_31 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_0 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_1 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_2 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_3 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_4 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_5 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_6 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_7 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_8 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_9 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_10 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_11 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_12 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_13 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_14 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_4_15 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_3_0 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_3_1 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_3_2 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_3_3 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_3_4 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_3_5 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_3_6 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_3_7 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_2_0 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_2_1 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_2_2 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_2_3 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_1_0 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_1_1 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_0_0 second_line 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsecond_half second_line 0 sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37
rsecond_line second_line 0 1k

.control
op
foreach bank first second
  let group = 6
  while group >= 0
    let size = 2^group
    let index = 0
    while index < size
      set bit = "$&group"
      set number = "$&index"
      let value = @c.x{$bank}_{$bit}_{$number}.c1[capacitance]
      echo "unit $bank $bit $number = $&value"
      let index = index + 1
    end
    let group = group - 1
  end
  let value = @c.x{$bank}_half.c1[capacitance]
  echo "half $bank = $&value"
end
.endc
.end
