# Charge error of the cp bench compared with the wrong band's current

Once linebias had band ports, the cp bench's charge row compared the charge a cycle in band 0 with the static current of band 3. The static loop left its last band's sweep in the variables that the charge run read, and the charge deck itself ran in band 0. At ss the expected charge for a 40 ps lead came out as 5.85 fC, where band 0's own current of about 79 µA at vctrl 1.1 V gives 3.2 fC, and the row read 71.2 %.

Cause: the charge run took the mean current from the static loop's last band, not from the band that its deck used.

Fix: the static loop keeps each band's current, and each charge run is compared with the current of its own band. The start, preset and charge runs now run in band 0 and again in the band with the largest icp at vcal, which is band 0 alone while linebias has no band ports.
