Project tests before the compiled model
=======================================

Once the sign-off configuration loaded the Verilog-A model (``[spice] osdi``), the first
``bash .ci/run`` on a clean clone stopped after 6 s. ``make test`` ran the project's tests before
anything had built build/model/euramp.osdi, and the StrongARM test, which runs ``signoff sim`` on
a configuration that includes signoff/euramp.toml, got "spice.osdi: there is no file
build/model/euramp.osdi" and failed its four cases. In the working tree the file had been built by
hand, so the tests had passed there.

The ``unit`` target now depends on rtl, model and layout, so a fresh clone builds what the
sign-off configuration names before any test runs it.
