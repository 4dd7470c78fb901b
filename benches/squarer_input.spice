* Squarer input stand-in on kit devices
* The CR and RC port networks are those of cedrim_sq. The quad's bases are 35 fF of cap_cmim to ground,
* and the lower pair's bases and the drawn wiring on rfp and rfn are folded into the divider's lower
* capacitor. Both are sized so that the limiter swings within 3.2% of its swing into the extracted
* squarer at tt, slow_cold and fast_cold, 17 GHz
* (signoff sim sweeps/drawn.toml lim lim_real --corner tt,slow_cold,fast_cold, 2026-12-20).
* Resistors that return to a bias node in the squarer return to ground here, which differential
* drive cannot tell apart.
.subckt squarer_input inp inn gnd
xclop inp lop cap_cmim w=8.9u l=8.9u
xclon inn lon cap_cmim w=8.9u l=8.9u
xrlop lop gnd gnd rppd w=6u l=0.9u
xrlon lon gnd gnd rppd w=6u l=0.9u
* quad bases, 35 fF a side
xcqp lop gnd cap_cmim w=4.8u l=4.8u
xcqn lon gnd cap_cmim w=4.8u l=4.8u
xrrfp inp rfxp gnd rppd w=4u l=2.62u
xrrfn inn rfxn gnd rppd w=4u l=2.62u
xcdivp rfxp rfp cap_cmim w=10u l=10u
xcdivn rfxn rfn cap_cmim w=10u l=10u
* divider, lower-pair base and drawn wiring
xcbp rfp gnd cap_cmim w=5.8u l=5.8u
xcbn rfn gnd cap_cmim w=5.8u l=5.8u
xrbp rfp gnd gnd rppd w=1u l=7.6u
xrbn rfn gnd gnd rppd w=1u l=7.6u
.ends squarer_input
