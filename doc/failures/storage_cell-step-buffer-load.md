# Step small once the real buffer was connected

With the stand-in follower, the pump bench at tt gave steps of 0.86 to 0.97 mV. With the project's buffer connected, the steps fell to 0.74 to 0.84 mV at tt, which would have put ss near the lower budget of 0.65 mV.

The hold bench's 1 Hz measurement showed 1.10 to 1.13 pF on `store` instead of 1.0 pF. The buffer's input pairs add about 0.1 pF that the follower loop does not bootstrap, and the pump current was sized for 1.0 pF.

The bias block's pump diodes were reduced from 40 to 32 devices, which raises each pump device to about 140 pA. The steps are now 0.91 to 1.07 mV at tt and 0.80 to 1.24 mV over all corners.
