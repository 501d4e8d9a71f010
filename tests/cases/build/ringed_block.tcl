# Build case of the ringed block alone

set primitives {
    ringed_block olitrip_ringed_block {}
}
