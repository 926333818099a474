# Cancel DAC: windows 3 to 4 % short

In the first `cp_cancel` two minimum NOR gates made the source and sink enables from clk, and one
NAND a bit drove the output switches of all units of that bit. The enables and the gates of bit 4
rose and fell over 150 to 250 ps, and a PMOS output switch with its source near vp conducts only in the
bottom tenth of its gate swing, so it turned on late and off early. The source's window came out
100 ps short at tt (3 %), and the sink's 4 % short at slow.

Each bit is now m copies of one unit slice that holds its own gates, so every bit switches with the
edges of a single unit, and the window and the enables are buffered to drive the 31 unit inputs. The
charge a window now stays within 1.5 % of the DC current times half a period at every corner.
