# div: the release of rstn reached the prescaler late

**What failed.** With rstn released 0.4 clock periods after a clock source
edge, the first fb edge came on clock edge N + 1 instead of N at 2.5 GHz and
above (tt), though every later period was right.

**Cause.** rstn reached the prescaler's bm gate through two inverters (rst,
then rstb); a's first stage can only charge while clk is low, so a release
that reached it late in that half period started the count one edge later.

**Fix.** bm takes rstn straight from the pin (the reset devices on the flop
outputs still use the buffered rst and rstb), and the divider bench releases
rstn about a quarter clock period after a clock edge, giving it most of a
period of setup. At 2.5 and 3.0 GHz (tt) the first fb edge then came on clock
edge N. The release still needs about 175 ps of setup before a clock edge at
tt (a's first stage charges only while clk is low); a release closer to the
edge starts the count one clock edge later.
