* bias_resistors: leaf cell of bb_buffer, schematic for LVS
* Written by `troic size amp specs/bb_buffer.toml` from the device table; do not edit.
* The layout's dummies have every terminal on one rail or well and are not part of this schematic.
.subckt bias_resistors NS RN RP VCN VCP W1 VDD VSS
XRB_1 NS RB_S1 VSS rppd w=0.5u l=24.2u
XRB_2 RB_S1 RB_S2 VSS rppd w=0.5u l=24.2u
XRB_3 RB_S2 RB_S3 VSS rppd w=0.5u l=24.2u
XRB_4 RB_S3 RB_S4 VSS rppd w=0.5u l=24.2u
XRB_5 RB_S4 RB_S5 VSS rppd w=0.5u l=24.2u
XRB_6 RB_S5 RB_S6 VSS rppd w=0.5u l=24.2u
XRB_7 RB_S6 RB_S7 VSS rppd w=0.5u l=24.2u
XRB_8 RB_S7 RB_S8 VSS rppd w=0.5u l=24.2u
XRB_9 RB_S8 RB_S9 VSS rppd w=0.5u l=24.2u
XRB_10 RB_S9 RB_S10 VSS rppd w=0.5u l=24.2u
XRB_11 RB_S10 RB_S11 VSS rppd w=0.5u l=24.2u
XRB_12 RB_S11 RB_S12 VSS rppd w=0.5u l=24.2u
XRB_13 RB_S12 RB_S13 VSS rppd w=0.5u l=24.2u
XRB_14 RB_S13 VSS VSS rppd w=0.5u l=24.2u
XRCN_1 VCN RCN_S1 VSS rppd w=0.5u l=24.8u
XRCN_2 RCN_S1 RCN_S2 VSS rppd w=0.5u l=24.8u
XRCN_3 RCN_S2 RCN_S3 VSS rppd w=0.5u l=24.8u
XRCN_4 RCN_S3 RCN_S4 VSS rppd w=0.5u l=24.8u
XRCN_5 RCN_S4 RCN_S5 VSS rppd w=0.5u l=24.8u
XRCN_6 RCN_S5 RCN_S6 VSS rppd w=0.5u l=24.8u
XRCN_7 RCN_S6 RCN_S7 VSS rppd w=0.5u l=24.8u
XRCN_8 RCN_S7 RCN_S8 VSS rppd w=0.5u l=24.8u
XRCN_9 RCN_S8 RCN_S9 VSS rppd w=0.5u l=24.8u
XRCN_10 RCN_S9 RCN_S10 VSS rppd w=0.5u l=24.8u
XRCN_11 RCN_S10 RCN_S11 VSS rppd w=0.5u l=24.8u
XRCN_12 RCN_S11 RCN_S12 VSS rppd w=0.5u l=24.8u
XRCN_13 RCN_S12 RCN_S13 VSS rppd w=0.5u l=24.8u
XRCN_14 RCN_S13 RCN_S14 VSS rppd w=0.5u l=24.8u
XRCN_15 RCN_S14 RCN_S15 VSS rppd w=0.5u l=24.8u
XRCN_16 RCN_S15 RCN_S16 VSS rppd w=0.5u l=24.8u
XRCN_17 RCN_S16 RCN_S17 VSS rppd w=0.5u l=24.8u
XRCN_18 RCN_S17 RCN_S18 VSS rppd w=0.5u l=24.8u
XRCN_19 RCN_S18 RCN_S19 VSS rppd w=0.5u l=24.8u
XRCN_20 RCN_S19 RCN_S20 VSS rppd w=0.5u l=24.8u
XRCN_21 RCN_S20 RCN_S21 VSS rppd w=0.5u l=24.8u
XRCN_22 RCN_S21 RCN_S22 VSS rppd w=0.5u l=24.8u
XRCN_23 RCN_S22 RCN_S23 VSS rppd w=0.5u l=24.8u
XRCN_24 RCN_S23 RCN_S24 VSS rppd w=0.5u l=24.8u
XRCN_25 RCN_S24 RCN_S25 VSS rppd w=0.5u l=24.8u
XRCN_26 RCN_S25 RCN_S26 VSS rppd w=0.5u l=24.8u
XRCN_27 RCN_S26 RCN_S27 VSS rppd w=0.5u l=24.8u
XRCN_28 RCN_S27 RCN_S28 VSS rppd w=0.5u l=24.8u
XRCN_29 RCN_S28 RCN_S29 VSS rppd w=0.5u l=24.8u
XRCN_30 RCN_S29 RCN_S30 VSS rppd w=0.5u l=24.8u
XRCN_31 RCN_S30 RCN_S31 VSS rppd w=0.5u l=24.8u
XRCN_32 RCN_S31 RCN_S32 VSS rppd w=0.5u l=24.8u
XRCN_33 RCN_S32 RCN_S33 VSS rppd w=0.5u l=24.8u
XRCN_34 RCN_S33 RCN_S34 VSS rppd w=0.5u l=24.8u
XRCN_35 RCN_S34 RCN_S35 VSS rppd w=0.5u l=24.8u
XRCN_36 RCN_S35 RCN_S36 VSS rppd w=0.5u l=24.8u
XRCN_37 RCN_S36 RCN_S37 VSS rppd w=0.5u l=24.8u
XRCN_38 RCN_S37 RCN_S38 VSS rppd w=0.5u l=24.8u
XRCN_39 RCN_S38 RCN_S39 VSS rppd w=0.5u l=24.8u
XRCN_40 RCN_S39 RCN_S40 VSS rppd w=0.5u l=24.8u
XRCN_41 RCN_S40 RCN_S41 VSS rppd w=0.5u l=24.8u
XRCN_42 RCN_S41 RCN_S42 VSS rppd w=0.5u l=24.8u
XRCN_43 RCN_S42 RCN_S43 VSS rppd w=0.5u l=24.8u
XRCN_44 RCN_S43 RN VSS rppd w=0.5u l=24.8u
XRCP_1 RP RCP_S1 VSS rppd w=0.5u l=24.71u
XRCP_2 RCP_S1 RCP_S2 VSS rppd w=0.5u l=24.71u
XRCP_3 RCP_S2 RCP_S3 VSS rppd w=0.5u l=24.71u
XRCP_4 RCP_S3 RCP_S4 VSS rppd w=0.5u l=24.71u
XRCP_5 RCP_S4 RCP_S5 VSS rppd w=0.5u l=24.71u
XRCP_6 RCP_S5 RCP_S6 VSS rppd w=0.5u l=24.71u
XRCP_7 RCP_S6 RCP_S7 VSS rppd w=0.5u l=24.71u
XRCP_8 RCP_S7 RCP_S8 VSS rppd w=0.5u l=24.71u
XRCP_9 RCP_S8 RCP_S9 VSS rppd w=0.5u l=24.71u
XRCP_10 RCP_S9 RCP_S10 VSS rppd w=0.5u l=24.71u
XRCP_11 RCP_S10 RCP_S11 VSS rppd w=0.5u l=24.71u
XRCP_12 RCP_S11 RCP_S12 VSS rppd w=0.5u l=24.71u
XRCP_13 RCP_S12 RCP_S13 VSS rppd w=0.5u l=24.71u
XRCP_14 RCP_S13 RCP_S14 VSS rppd w=0.5u l=24.71u
XRCP_15 RCP_S14 RCP_S15 VSS rppd w=0.5u l=24.71u
XRCP_16 RCP_S15 RCP_S16 VSS rppd w=0.5u l=24.71u
XRCP_17 RCP_S16 RCP_S17 VSS rppd w=0.5u l=24.71u
XRCP_18 RCP_S17 RCP_S18 VSS rppd w=0.5u l=24.71u
XRCP_19 RCP_S18 RCP_S19 VSS rppd w=0.5u l=24.71u
XRCP_20 RCP_S19 RCP_S20 VSS rppd w=0.5u l=24.71u
XRCP_21 RCP_S20 RCP_S21 VSS rppd w=0.5u l=24.71u
XRCP_22 RCP_S21 RCP_S22 VSS rppd w=0.5u l=24.71u
XRCP_23 RCP_S22 RCP_S23 VSS rppd w=0.5u l=24.71u
XRCP_24 RCP_S23 RCP_S24 VSS rppd w=0.5u l=24.71u
XRCP_25 RCP_S24 RCP_S25 VSS rppd w=0.5u l=24.71u
XRCP_26 RCP_S25 RCP_S26 VSS rppd w=0.5u l=24.71u
XRCP_27 RCP_S26 RCP_S27 VSS rppd w=0.5u l=24.71u
XRCP_28 RCP_S27 RCP_S28 VSS rppd w=0.5u l=24.71u
XRCP_29 RCP_S28 RCP_S29 VSS rppd w=0.5u l=24.71u
XRCP_30 RCP_S29 RCP_S30 VSS rppd w=0.5u l=24.71u
XRCP_31 RCP_S30 RCP_S31 VSS rppd w=0.5u l=24.71u
XRCP_32 RCP_S31 RCP_S32 VSS rppd w=0.5u l=24.71u
XRCP_33 RCP_S32 RCP_S33 VSS rppd w=0.5u l=24.71u
XRCP_34 RCP_S33 RCP_S34 VSS rppd w=0.5u l=24.71u
XRCP_35 RCP_S34 RCP_S35 VSS rppd w=0.5u l=24.71u
XRCP_36 RCP_S35 RCP_S36 VSS rppd w=0.5u l=24.71u
XRCP_37 RCP_S36 RCP_S37 VSS rppd w=0.5u l=24.71u
XRCP_38 RCP_S37 RCP_S38 VSS rppd w=0.5u l=24.71u
XRCP_39 RCP_S38 RCP_S39 VSS rppd w=0.5u l=24.71u
XRCP_40 RCP_S39 RCP_S40 VSS rppd w=0.5u l=24.71u
XRCP_41 RCP_S40 RCP_S41 VSS rppd w=0.5u l=24.71u
XRCP_42 RCP_S41 RCP_S42 VSS rppd w=0.5u l=24.71u
XRCP_43 RCP_S42 RCP_S43 VSS rppd w=0.5u l=24.71u
XRCP_44 RCP_S43 RCP_S44 VSS rppd w=0.5u l=24.71u
XRCP_45 RCP_S44 RCP_S45 VSS rppd w=0.5u l=24.71u
XRCP_46 RCP_S45 RCP_S46 VSS rppd w=0.5u l=24.71u
XRCP_47 RCP_S46 RCP_S47 VSS rppd w=0.5u l=24.71u
XRCP_48 RCP_S47 VCP VSS rppd w=0.5u l=24.71u
XRSW_1 VDD RSW_S1 VSS rppd w=0.5u l=24.785u
XRSW_2 RSW_S1 RSW_S2 VSS rppd w=0.5u l=24.785u
XRSW_3 RSW_S2 RSW_S3 VSS rppd w=0.5u l=24.785u
XRSW_4 RSW_S3 RSW_S4 VSS rppd w=0.5u l=24.785u
XRSW_5 RSW_S4 RSW_S5 VSS rppd w=0.5u l=24.785u
XRSW_6 RSW_S5 RSW_S6 VSS rppd w=0.5u l=24.785u
XRSW_7 RSW_S6 RSW_S7 VSS rppd w=0.5u l=24.785u
XRSW_8 RSW_S7 RSW_S8 VSS rppd w=0.5u l=24.785u
XRSW_9 RSW_S8 RSW_S9 VSS rppd w=0.5u l=24.785u
XRSW_10 RSW_S9 RSW_S10 VSS rppd w=0.5u l=24.785u
XRSW_11 RSW_S10 RSW_S11 VSS rppd w=0.5u l=24.785u
XRSW_12 RSW_S11 RSW_S12 VSS rppd w=0.5u l=24.785u
XRSW_13 RSW_S12 RSW_S13 VSS rppd w=0.5u l=24.785u
XRSW_14 RSW_S13 RSW_S14 VSS rppd w=0.5u l=24.785u
XRSW_15 RSW_S14 RSW_S15 VSS rppd w=0.5u l=24.785u
XRSW_16 RSW_S15 RSW_S16 VSS rppd w=0.5u l=24.785u
XRSW_17 RSW_S16 RSW_S17 VSS rppd w=0.5u l=24.785u
XRSW_18 RSW_S17 RSW_S18 VSS rppd w=0.5u l=24.785u
XRSW_19 RSW_S18 RSW_S19 VSS rppd w=0.5u l=24.785u
XRSW_20 RSW_S19 RSW_S20 VSS rppd w=0.5u l=24.785u
XRSW_21 RSW_S20 RSW_S21 VSS rppd w=0.5u l=24.785u
XRSW_22 RSW_S21 RSW_S22 VSS rppd w=0.5u l=24.785u
XRSW_23 RSW_S22 RSW_S23 VSS rppd w=0.5u l=24.785u
XRSW_24 RSW_S23 RSW_S24 VSS rppd w=0.5u l=24.785u
XRSW_25 RSW_S24 RSW_S25 VSS rppd w=0.5u l=24.785u
XRSW_26 RSW_S25 RSW_S26 VSS rppd w=0.5u l=24.785u
XRSW_27 RSW_S26 RSW_S27 VSS rppd w=0.5u l=24.785u
XRSW_28 RSW_S27 RSW_S28 VSS rppd w=0.5u l=24.785u
XRSW_29 RSW_S28 RSW_S29 VSS rppd w=0.5u l=24.785u
XRSW_30 RSW_S29 RSW_S30 VSS rppd w=0.5u l=24.785u
XRSW_31 RSW_S30 RSW_S31 VSS rppd w=0.5u l=24.785u
XRSW_32 RSW_S31 RSW_S32 VSS rppd w=0.5u l=24.785u
XRSW_33 RSW_S32 RSW_S33 VSS rppd w=0.5u l=24.785u
XRSW_34 RSW_S33 RSW_S34 VSS rppd w=0.5u l=24.785u
XRSW_35 RSW_S34 RSW_S35 VSS rppd w=0.5u l=24.785u
XRSW_36 RSW_S35 RSW_S36 VSS rppd w=0.5u l=24.785u
XRSW_37 RSW_S36 RSW_S37 VSS rppd w=0.5u l=24.785u
XRSW_38 RSW_S37 RSW_S38 VSS rppd w=0.5u l=24.785u
XRSW_39 RSW_S38 RSW_S39 VSS rppd w=0.5u l=24.785u
XRSW_40 RSW_S39 RSW_S40 VSS rppd w=0.5u l=24.785u
XRSW_41 RSW_S40 RSW_S41 VSS rppd w=0.5u l=24.785u
XRSW_42 RSW_S41 RSW_S42 VSS rppd w=0.5u l=24.785u
XRSW_43 RSW_S42 RSW_S43 VSS rppd w=0.5u l=24.785u
XRSW_44 RSW_S43 RSW_S44 VSS rppd w=0.5u l=24.785u
XRSW_45 RSW_S44 RSW_S45 VSS rppd w=0.5u l=24.785u
XRSW_46 RSW_S45 RSW_S46 VSS rppd w=0.5u l=24.785u
XRSW_47 RSW_S46 RSW_S47 VSS rppd w=0.5u l=24.785u
XRSW_48 RSW_S47 RSW_S48 VSS rppd w=0.5u l=24.785u
XRSW_49 RSW_S48 RSW_S49 VSS rppd w=0.5u l=24.785u
XRSW_50 RSW_S49 RSW_S50 VSS rppd w=0.5u l=24.785u
XRSW_51 RSW_S50 RSW_S51 VSS rppd w=0.5u l=24.785u
XRSW_52 RSW_S51 RSW_S52 VSS rppd w=0.5u l=24.785u
XRSW_53 RSW_S52 RSW_S53 VSS rppd w=0.5u l=24.785u
XRSW_54 RSW_S53 RSW_S54 VSS rppd w=0.5u l=24.785u
XRSW_55 RSW_S54 RSW_S55 VSS rppd w=0.5u l=24.785u
XRSW_56 RSW_S55 RSW_S56 VSS rppd w=0.5u l=24.785u
XRSW_57 RSW_S56 RSW_S57 VSS rppd w=0.5u l=24.785u
XRSW_58 RSW_S57 RSW_S58 VSS rppd w=0.5u l=24.785u
XRSW_59 RSW_S58 RSW_S59 VSS rppd w=0.5u l=24.785u
XRSW_60 RSW_S59 RSW_S60 VSS rppd w=0.5u l=24.785u
XRSW_61 RSW_S60 RSW_S61 VSS rppd w=0.5u l=24.785u
XRSW_62 RSW_S61 RSW_S62 VSS rppd w=0.5u l=24.785u
XRSW_63 RSW_S62 RSW_S63 VSS rppd w=0.5u l=24.785u
XRSW_64 RSW_S63 RSW_S64 VSS rppd w=0.5u l=24.785u
XRSW_65 RSW_S64 RSW_S65 VSS rppd w=0.5u l=24.785u
XRSW_66 RSW_S65 RSW_S66 VSS rppd w=0.5u l=24.785u
XRSW_67 RSW_S66 W1 VSS rppd w=0.5u l=24.785u
.ends bias_resistors
