* input_pad row: padding and DC block capacitance at 915 MHz, extracted over the kit's bare MIM

vsupply vdd 0 {vdd}

* gate bias from the bias block's output, about 1 kohm
vbias vbsrc 0 0.55
rbias vbsrc vbin 1k

xdut inp inn ap an gp gn sp sn vbin 0 input_pad

* Each capacitor is read as a floating port, driven through 50 ohm, so that the parasitics of both
* plates to the substrate count as they do in the input network. 1 Mohm gives each node its DC path.
vpad_p gp padp dc 0 ac 1
rpad_p padp sp 50
vpad_n gn padn dc 0 ac 1
rpad_n padn sn 50
vblock_p inp blockp dc 0 ac 1
rblock_p blockp ap 50
vblock_n inn blockn dc 0 ac 1
rblock_n blockn an 50
rdc1 sp 0 1meg
rdc2 sn 0 1meg
rdc3 ap 0 1meg
rdc4 an 0 1meg

* the schematic's MIMs, read the same way
xref_pad rpa rpb cap_cmim w=25.8u l=25.8u
vref_pad rpa rpc dc 0 ac 1
rref_pad rpc rpb 50
rdc5 rpb 0 1meg
xref_block0 rba rbb cap_cmim w=57.685u l=57.685u
xref_block1 rba rbb cap_cmim w=57.685u l=57.685u
vref_block rba rbc dc 0 ac 1
rref_block rbc rbb 50
rdc6 rbb 0 1meg

.control
set num_threads=1
set noaskquit
ac lin 1 915meg 915meg
let w = 2*pi*915e6
let c_pad_p = imag(-i(vpad_p)/(v(gp)-v(sp)))/w
let c_pad_n = imag(-i(vpad_n)/(v(gn)-v(sn)))/w
let c_block_p = imag(-i(vblock_p)/(v(inp)-v(ap)))/w
let c_block_n = imag(-i(vblock_n)/(v(inn)-v(an)))/w
let c_pad_ref = imag(-i(vref_pad)/(v(rpa)-v(rpb)))/w
let c_block_ref = imag(-i(vref_block)/(v(rba)-v(rbb)))/w

let padding_p_pf = 1e12*c_pad_p
let padding_n_pf = 1e12*c_pad_n
let padding_ref_pf = 1e12*c_pad_ref
let block_p_pf = 1e12*c_block_p
let block_ref_pf = 1e12*c_block_ref
let ratio_p = c_pad_p/c_pad_ref
let ratio_n = c_pad_n/c_pad_ref
let padding_ratio = (ratio_p+ratio_n)/2+abs(ratio_p-ratio_n)/2
let block_ratio_p = c_block_p/c_block_ref
let block_ratio_n = c_block_n/c_block_ref
print padding_p_pf padding_n_pf padding_ref_pf block_p_pf block_ref_pf padding_ratio block_ratio_p block_ratio_n
.endc
.end
