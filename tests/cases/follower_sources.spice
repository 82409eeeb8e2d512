* Layout capacitance on the follower sources SA and SB, 50 fF each
CSA SA VSS 50f
CSB SB VSS 50f
