ngspice testbenches and their post scripts, each a plain deck with a title line. The first benches come with the LNA schematic and are listed in signoff/pending until then.
