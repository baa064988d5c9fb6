* bias_resistors: rppd resistors of bb_buffer, schematic for LVS
* Each resistor is a chain of equal segments. The layout's dummies have both
* ends on VSS and are not part of this schematic.
.subckt bias_resistors NS RN RP VCN VCP VDD W1 VSS
XRB_1 NS RB_S1 VSS rppd w=0.5u l=21.4u
XRB_2 RB_S1 RB_S2 VSS rppd w=0.5u l=21.4u
XRB_3 RB_S2 RB_S3 VSS rppd w=0.5u l=21.4u
XRB_4 RB_S3 RB_S4 VSS rppd w=0.5u l=21.4u
XRB_5 RB_S4 RB_S5 VSS rppd w=0.5u l=21.4u
XRB_6 RB_S5 RB_S6 VSS rppd w=0.5u l=21.4u
XRB_7 RB_S6 RB_S7 VSS rppd w=0.5u l=21.4u
XRB_8 RB_S7 RB_S8 VSS rppd w=0.5u l=21.4u
XRB_9 RB_S8 RB_S9 VSS rppd w=0.5u l=21.4u
XRB_10 RB_S9 RB_S10 VSS rppd w=0.5u l=21.4u
XRB_11 RB_S10 RB_S11 VSS rppd w=0.5u l=21.4u
XRB_12 RB_S11 RB_S12 VSS rppd w=0.5u l=21.4u
XRB_13 RB_S12 RB_S13 VSS rppd w=0.5u l=21.4u
XRB_14 RB_S13 RB_S14 VSS rppd w=0.5u l=21.4u
XRB_15 RB_S14 RB_S15 VSS rppd w=0.5u l=21.4u
XRB_16 RB_S15 VSS VSS rppd w=0.5u l=21.4u
XRCN_1 VCN RCN_S1 VSS rppd w=0.5u l=27.575u
XRCN_2 RCN_S1 RCN_S2 VSS rppd w=0.5u l=27.575u
XRCN_3 RCN_S2 RCN_S3 VSS rppd w=0.5u l=27.575u
XRCN_4 RCN_S3 RCN_S4 VSS rppd w=0.5u l=27.575u
XRCN_5 RCN_S4 RCN_S5 VSS rppd w=0.5u l=27.575u
XRCN_6 RCN_S5 RCN_S6 VSS rppd w=0.5u l=27.575u
XRCN_7 RCN_S6 RCN_S7 VSS rppd w=0.5u l=27.575u
XRCN_8 RCN_S7 RCN_S8 VSS rppd w=0.5u l=27.575u
XRCN_9 RCN_S8 RCN_S9 VSS rppd w=0.5u l=27.575u
XRCN_10 RCN_S9 RCN_S10 VSS rppd w=0.5u l=27.575u
XRCN_11 RCN_S10 RCN_S11 VSS rppd w=0.5u l=27.575u
XRCN_12 RCN_S11 RCN_S12 VSS rppd w=0.5u l=27.575u
XRCN_13 RCN_S12 RCN_S13 VSS rppd w=0.5u l=27.575u
XRCN_14 RCN_S13 RCN_S14 VSS rppd w=0.5u l=27.575u
XRCN_15 RCN_S14 RCN_S15 VSS rppd w=0.5u l=27.575u
XRCN_16 RCN_S15 RCN_S16 VSS rppd w=0.5u l=27.575u
XRCN_17 RCN_S16 RCN_S17 VSS rppd w=0.5u l=27.575u
XRCN_18 RCN_S17 RCN_S18 VSS rppd w=0.5u l=27.575u
XRCN_19 RCN_S18 RCN_S19 VSS rppd w=0.5u l=27.575u
XRCN_20 RCN_S19 RCN_S20 VSS rppd w=0.5u l=27.575u
XRCN_21 RCN_S20 RCN_S21 VSS rppd w=0.5u l=27.575u
XRCN_22 RCN_S21 RCN_S22 VSS rppd w=0.5u l=27.575u
XRCN_23 RCN_S22 RCN_S23 VSS rppd w=0.5u l=27.575u
XRCN_24 RCN_S23 RCN_S24 VSS rppd w=0.5u l=27.575u
XRCN_25 RCN_S24 RCN_S25 VSS rppd w=0.5u l=27.575u
XRCN_26 RCN_S25 RCN_S26 VSS rppd w=0.5u l=27.575u
XRCN_27 RCN_S26 RCN_S27 VSS rppd w=0.5u l=27.575u
XRCN_28 RCN_S27 RCN_S28 VSS rppd w=0.5u l=27.575u
XRCN_29 RCN_S28 RCN_S29 VSS rppd w=0.5u l=27.575u
XRCN_30 RCN_S29 RCN_S30 VSS rppd w=0.5u l=27.575u
XRCN_31 RCN_S30 RCN_S31 VSS rppd w=0.5u l=27.575u
XRCN_32 RCN_S31 RCN_S32 VSS rppd w=0.5u l=27.575u
XRCN_33 RCN_S32 RCN_S33 VSS rppd w=0.5u l=27.575u
XRCN_34 RCN_S33 RCN_S34 VSS rppd w=0.5u l=27.575u
XRCN_35 RCN_S34 RCN_S35 VSS rppd w=0.5u l=27.575u
XRCN_36 RCN_S35 RCN_S36 VSS rppd w=0.5u l=27.575u
XRCN_37 RCN_S36 RCN_S37 VSS rppd w=0.5u l=27.575u
XRCN_38 RCN_S37 RCN_S38 VSS rppd w=0.5u l=27.575u
XRCN_39 RCN_S38 RCN_S39 VSS rppd w=0.5u l=27.575u
XRCN_40 RCN_S39 RN VSS rppd w=0.5u l=27.575u
XRCP_1 RP RCP_S1 VSS rppd w=0.5u l=29.975u
XRCP_2 RCP_S1 RCP_S2 VSS rppd w=0.5u l=29.975u
XRCP_3 RCP_S2 RCP_S3 VSS rppd w=0.5u l=29.975u
XRCP_4 RCP_S3 RCP_S4 VSS rppd w=0.5u l=29.975u
XRCP_5 RCP_S4 RCP_S5 VSS rppd w=0.5u l=29.975u
XRCP_6 RCP_S5 RCP_S6 VSS rppd w=0.5u l=29.975u
XRCP_7 RCP_S6 RCP_S7 VSS rppd w=0.5u l=29.975u
XRCP_8 RCP_S7 RCP_S8 VSS rppd w=0.5u l=29.975u
XRCP_9 RCP_S8 RCP_S9 VSS rppd w=0.5u l=29.975u
XRCP_10 RCP_S9 RCP_S10 VSS rppd w=0.5u l=29.975u
XRCP_11 RCP_S10 RCP_S11 VSS rppd w=0.5u l=29.975u
XRCP_12 RCP_S11 RCP_S12 VSS rppd w=0.5u l=29.975u
XRCP_13 RCP_S12 RCP_S13 VSS rppd w=0.5u l=29.975u
XRCP_14 RCP_S13 RCP_S14 VSS rppd w=0.5u l=29.975u
XRCP_15 RCP_S14 RCP_S15 VSS rppd w=0.5u l=29.975u
XRCP_16 RCP_S15 RCP_S16 VSS rppd w=0.5u l=29.975u
XRCP_17 RCP_S16 RCP_S17 VSS rppd w=0.5u l=29.975u
XRCP_18 RCP_S17 RCP_S18 VSS rppd w=0.5u l=29.975u
XRCP_19 RCP_S18 RCP_S19 VSS rppd w=0.5u l=29.975u
XRCP_20 RCP_S19 RCP_S20 VSS rppd w=0.5u l=29.975u
XRCP_21 RCP_S20 RCP_S21 VSS rppd w=0.5u l=29.975u
XRCP_22 RCP_S21 RCP_S22 VSS rppd w=0.5u l=29.975u
XRCP_23 RCP_S22 RCP_S23 VSS rppd w=0.5u l=29.975u
XRCP_24 RCP_S23 RCP_S24 VSS rppd w=0.5u l=29.975u
XRCP_25 RCP_S24 RCP_S25 VSS rppd w=0.5u l=29.975u
XRCP_26 RCP_S25 RCP_S26 VSS rppd w=0.5u l=29.975u
XRCP_27 RCP_S26 RCP_S27 VSS rppd w=0.5u l=29.975u
XRCP_28 RCP_S27 RCP_S28 VSS rppd w=0.5u l=29.975u
XRCP_29 RCP_S28 RCP_S29 VSS rppd w=0.5u l=29.975u
XRCP_30 RCP_S29 RCP_S30 VSS rppd w=0.5u l=29.975u
XRCP_31 RCP_S30 RCP_S31 VSS rppd w=0.5u l=29.975u
XRCP_32 RCP_S31 RCP_S32 VSS rppd w=0.5u l=29.975u
XRCP_33 RCP_S32 RCP_S33 VSS rppd w=0.5u l=29.975u
XRCP_34 RCP_S33 RCP_S34 VSS rppd w=0.5u l=29.975u
XRCP_35 RCP_S34 RCP_S35 VSS rppd w=0.5u l=29.975u
XRCP_36 RCP_S35 RCP_S36 VSS rppd w=0.5u l=29.975u
XRCP_37 RCP_S36 RCP_S37 VSS rppd w=0.5u l=29.975u
XRCP_38 RCP_S37 RCP_S38 VSS rppd w=0.5u l=29.975u
XRCP_39 RCP_S38 RCP_S39 VSS rppd w=0.5u l=29.975u
XRCP_40 RCP_S39 VCP VSS rppd w=0.5u l=29.975u
XRSW_1 VDD RSW_S1 VSS rppd w=0.5u l=33.58u
XRSW_2 RSW_S1 RSW_S2 VSS rppd w=0.5u l=33.58u
XRSW_3 RSW_S2 RSW_S3 VSS rppd w=0.5u l=33.58u
XRSW_4 RSW_S3 RSW_S4 VSS rppd w=0.5u l=33.58u
XRSW_5 RSW_S4 RSW_S5 VSS rppd w=0.5u l=33.58u
XRSW_6 RSW_S5 RSW_S6 VSS rppd w=0.5u l=33.58u
XRSW_7 RSW_S6 RSW_S7 VSS rppd w=0.5u l=33.58u
XRSW_8 RSW_S7 RSW_S8 VSS rppd w=0.5u l=33.58u
XRSW_9 RSW_S8 RSW_S9 VSS rppd w=0.5u l=33.58u
XRSW_10 RSW_S9 RSW_S10 VSS rppd w=0.5u l=33.58u
XRSW_11 RSW_S10 RSW_S11 VSS rppd w=0.5u l=33.58u
XRSW_12 RSW_S11 RSW_S12 VSS rppd w=0.5u l=33.58u
XRSW_13 RSW_S12 RSW_S13 VSS rppd w=0.5u l=33.58u
XRSW_14 RSW_S13 RSW_S14 VSS rppd w=0.5u l=33.58u
XRSW_15 RSW_S14 RSW_S15 VSS rppd w=0.5u l=33.58u
XRSW_16 RSW_S15 RSW_S16 VSS rppd w=0.5u l=33.58u
XRSW_17 RSW_S16 RSW_S17 VSS rppd w=0.5u l=33.58u
XRSW_18 RSW_S17 RSW_S18 VSS rppd w=0.5u l=33.58u
XRSW_19 RSW_S18 RSW_S19 VSS rppd w=0.5u l=33.58u
XRSW_20 RSW_S19 RSW_S20 VSS rppd w=0.5u l=33.58u
XRSW_21 RSW_S20 RSW_S21 VSS rppd w=0.5u l=33.58u
XRSW_22 RSW_S21 RSW_S22 VSS rppd w=0.5u l=33.58u
XRSW_23 RSW_S22 RSW_S23 VSS rppd w=0.5u l=33.58u
XRSW_24 RSW_S23 RSW_S24 VSS rppd w=0.5u l=33.58u
XRSW_25 RSW_S24 RSW_S25 VSS rppd w=0.5u l=33.58u
XRSW_26 RSW_S25 RSW_S26 VSS rppd w=0.5u l=33.58u
XRSW_27 RSW_S26 RSW_S27 VSS rppd w=0.5u l=33.58u
XRSW_28 RSW_S27 RSW_S28 VSS rppd w=0.5u l=33.58u
XRSW_29 RSW_S28 RSW_S29 VSS rppd w=0.5u l=33.58u
XRSW_30 RSW_S29 RSW_S30 VSS rppd w=0.5u l=33.58u
XRSW_31 RSW_S30 RSW_S31 VSS rppd w=0.5u l=33.58u
XRSW_32 RSW_S31 RSW_S32 VSS rppd w=0.5u l=33.58u
XRSW_33 RSW_S32 RSW_S33 VSS rppd w=0.5u l=33.58u
XRSW_34 RSW_S33 RSW_S34 VSS rppd w=0.5u l=33.58u
XRSW_35 RSW_S34 RSW_S35 VSS rppd w=0.5u l=33.58u
XRSW_36 RSW_S35 RSW_S36 VSS rppd w=0.5u l=33.58u
XRSW_37 RSW_S36 RSW_S37 VSS rppd w=0.5u l=33.58u
XRSW_38 RSW_S37 RSW_S38 VSS rppd w=0.5u l=33.58u
XRSW_39 RSW_S38 RSW_S39 VSS rppd w=0.5u l=33.58u
XRSW_40 RSW_S39 RSW_S40 VSS rppd w=0.5u l=33.58u
XRSW_41 RSW_S40 RSW_S41 VSS rppd w=0.5u l=33.58u
XRSW_42 RSW_S41 RSW_S42 VSS rppd w=0.5u l=33.58u
XRSW_43 RSW_S42 RSW_S43 VSS rppd w=0.5u l=33.58u
XRSW_44 RSW_S43 RSW_S44 VSS rppd w=0.5u l=33.58u
XRSW_45 RSW_S44 RSW_S45 VSS rppd w=0.5u l=33.58u
XRSW_46 RSW_S45 RSW_S46 VSS rppd w=0.5u l=33.58u
XRSW_47 RSW_S46 RSW_S47 VSS rppd w=0.5u l=33.58u
XRSW_48 RSW_S47 RSW_S48 VSS rppd w=0.5u l=33.58u
XRSW_49 RSW_S48 RSW_S49 VSS rppd w=0.5u l=33.58u
XRSW_50 RSW_S49 W1 VSS rppd w=0.5u l=33.58u
.ends bias_resistors
