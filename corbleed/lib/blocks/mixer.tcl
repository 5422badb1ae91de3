# Mixer block

blocks::register mixer {
    inputs design::check_inputs
    size sizing::size
    netlist netlist::text
    sizes sizing::write_sizes
    report sizing::report
    check sizecheck::check
    bench benches/mixer/gain.sp
}
