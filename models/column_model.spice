* column of 32 behavioural pixels, chained as the extracted column's pixels are

.include pixel_params.spice

.subckt column_model V0 VN OUT PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14 PH15 PH16 PH17 PH18 PH19 PH20 PH21 PH22 PH23 PH24 PH25 PH26 PH27 PH28 PH29 PH30 PH31 VDD VSS
.model pixel_fitted pixel kappa={pixel_kappa} beta={pixel_beta} voffset={pixel_voffset}
+ ispec={pixel_ispec} vearly={pixel_vearly} rsegment={pixel_rsegment}

n0 V0 J1 OUT PH0 VDD VSS pixel_fitted
n1 J1 J2 OUT PH1 VDD VSS pixel_fitted
n2 J2 J3 OUT PH2 VDD VSS pixel_fitted
n3 J3 J4 OUT PH3 VDD VSS pixel_fitted
n4 J4 J5 OUT PH4 VDD VSS pixel_fitted
n5 J5 J6 OUT PH5 VDD VSS pixel_fitted
n6 J6 J7 OUT PH6 VDD VSS pixel_fitted
n7 J7 J8 OUT PH7 VDD VSS pixel_fitted
n8 J8 J9 OUT PH8 VDD VSS pixel_fitted
n9 J9 J10 OUT PH9 VDD VSS pixel_fitted
n10 J10 J11 OUT PH10 VDD VSS pixel_fitted
n11 J11 J12 OUT PH11 VDD VSS pixel_fitted
n12 J12 J13 OUT PH12 VDD VSS pixel_fitted
n13 J13 J14 OUT PH13 VDD VSS pixel_fitted
n14 J14 J15 OUT PH14 VDD VSS pixel_fitted
n15 J15 J16 OUT PH15 VDD VSS pixel_fitted
n16 J16 J17 OUT PH16 VDD VSS pixel_fitted
n17 J17 J18 OUT PH17 VDD VSS pixel_fitted
n18 J18 J19 OUT PH18 VDD VSS pixel_fitted
n19 J19 J20 OUT PH19 VDD VSS pixel_fitted
n20 J20 J21 OUT PH20 VDD VSS pixel_fitted
n21 J21 J22 OUT PH21 VDD VSS pixel_fitted
n22 J22 J23 OUT PH22 VDD VSS pixel_fitted
n23 J23 J24 OUT PH23 VDD VSS pixel_fitted
n24 J24 J25 OUT PH24 VDD VSS pixel_fitted
n25 J25 J26 OUT PH25 VDD VSS pixel_fitted
n26 J26 J27 OUT PH26 VDD VSS pixel_fitted
n27 J27 J28 OUT PH27 VDD VSS pixel_fitted
n28 J28 J29 OUT PH28 VDD VSS pixel_fitted
n29 J29 J30 OUT PH29 VDD VSS pixel_fitted
n30 J30 J31 OUT PH30 VDD VSS pixel_fitted
n31 J31 VN OUT PH31 VDD VSS pixel_fitted
.ends column_model
