* inner include
.model cosim d_cosim sim_args=["$ROOT/build/x.vvp"]
