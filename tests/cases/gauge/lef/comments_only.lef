# VERSION 5.7 ;
# MACRO ag12t_inv_1
