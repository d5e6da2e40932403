* Input steering matrix

.subckt steer VIN VINV AGND VS1 VS2 VS3 S1 S1B S2P S2PB S2N S2NB S2G S2GB S3 S3B VDDA VSSA

* VS1 drives C1 (15.9 kohm at 1 MHz), about 50 ohm on
XT1V VIN VS1 S1 S1B VDDA VSSA tgate wn=40u ngn=8 wp=20u ngp=4
XT1G AGND VS1 S1B S1 VDDA VSSA tgate wn=40u ngn=8 wp=20u ngp=4

* VS2 in series with R1, about 50 ohm on
XT2V VIN VS2 S2P S2PB VDDA VSSA tgate wn=40u ngn=8 wp=20u ngp=4
XT2N VINV VS2 S2N S2NB VDDA VSSA tgate wn=40u ngn=8 wp=20u ngp=4
XT2G AGND VS2 S2G S2GB VDDA VSSA tgate wn=40u ngn=8 wp=20u ngp=4

* VS3 drives a gate only
XT3V VIN VS3 S3 S3B VDDA VSSA tgate wn=2u ngn=1 wp=2u ngp=1
XT3G AGND VS3 S3B S3 VDDA VSSA tgate wn=2u ngn=1 wp=2u ngp=1
.ends steer
