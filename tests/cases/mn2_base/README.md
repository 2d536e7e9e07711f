sweep/slice0.txt holds four points copied from the sweep of `make size` on a fresh clone of commit 51ce42c (2026-12-25): the signed sizing at 1.01 V, MN1 8/6 at 0.96 V, MN2 6/3 at 1.01 V and the first stage MP1 2/0.5, MN1 1/2 with MN2 2/1 at 0.89 V. sweep/slice1.txt holds one point written here, at MN2 8/4 and 1.00 V, whose model figures beat the signed point's on every one. unsigned/slice0.txt is slice0.txt without the signed point.
