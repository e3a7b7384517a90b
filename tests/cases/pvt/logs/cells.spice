* The cells of bench ac
* biquad2, extracted by Magic
* testmux
* bias
* pole
* gain1
* ssf_p
