from benches.noise import load_member, vcm_member


def test_vcm_group_holds_the_vcm_generator():
    assert vcm_member("n.xdut.xbias.xrv1.nr1")
    assert vcm_member("n.xdut.xbias.xrv2.nr1")
    assert vcm_member("n.xdut.xbias.xcvm.c1")
    assert vcm_member("n.xdut.xbias.xmv1.nsg13_hv_nmos")
    assert vcm_member("n.xdut.xbias.xcv.c1")
    assert not vcm_member("n.xdut.xbias.xmb.nsg13_hv_pmos")
    assert not vcm_member("n.xdut.xbias.xmvx.nsg13_hv_pmos")
    assert not vcm_member("n.xdut.xbias.xrv.nr1")
    assert not vcm_member("n.xdut.xfilter.xg1.xm1.nsg13_hv_nmos")


def test_load_group_holds_the_bench_load_only():
    assert load_member("n.xmcg.nsg13_hv_nmos")
    assert load_member("n.xmsinkref.nsg13_hv_nmos")
    assert not load_member("n.xdut.xfilter.xg1.xm7.nsg13_hv_nmos")
    assert not load_member("n.xmirefd.nsg13_hv_pmos")
