core top frequency of the drawn ring core on an ideal bias
* ============================================================================
* core.sp   vco_core alone, band 7 at VCTRL 1.6 V
* ============================================================================
.include $ROOT/cells/output_buffer.spice

.param vdd  = 1.8
.param vbn  = 1.182
.param vbc  = 1.043
.csparam half = {vdd / 2}

* ----------------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------------
* VBN and VBC come from sources at the bias mirror's settled values for the
* corner (mirror testbench), and TAP carries the buffer's input network.
VVDD    vdd          0 {vdd}
VVBN    vbn          0 {vbn}
VVBC    vbc          0 {vbc}
VEN     en_source    0 pwl(0 0 1.95n 0 2.05n {vdd})
REN     en_source    en 1k
VBAND   band         0 {vdd}
VCTRL   vctrl_source 0 1.6
RCTRL   vctrl_source vctrl 10k

XDUT    vdd 0 en vctrl vbn vbc band band band tap vco_core
XLOAD   vdd 0 en tap stage2 buffer_input

.control
set num_threads=1
save tap
option trtol=1
tran 10p 80n 0 1n

* ----------------------------------------------------------------------------
* Frequency over two settled halves
* ----------------------------------------------------------------------------
meas tran first  when v(tap)=$&half rise=1  from=40n
meas tran middle when v(tap)=$&half rise=21 from=40n
meas tran last   when v(tap)=$&half rise=41 from=40n
let top_ghz   = 40 / (last - first) / 1e9
let halves_pct = 100 * abs((middle - first) - (last - middle)) / (last - first) * 2
echo "top_ghz = $&top_ghz"
echo "halves_pct = $&halves_pct"
.endc
.end
