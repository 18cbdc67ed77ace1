from mobstak import legs, model
from mobstak.lanebench import IMPEDANCE_CODES
from mobstak.sim import corner, cpu_seconds


def blocks():
    from mobstak import channel

    env = corner()
    env["folder"].mkdir(parents=True, exist_ok=True)
    figures = {"channel_loss_db": channel.insertion_loss_db(env["header"], folder=env["folder"] / "channel")}

    leg_figures, table = legs.block_figures(env)
    figures.update(leg_figures)

    # eye budget by peak distortion
    response = channel.pulse_response(header=env["header"], folder=env["folder"] / "pulse")
    channel_series = 100 / response.step - 200
    nrz_levels, pam_levels = legs.dc_levels(table, env, channel_series, IMPEDANCE_CODES)
    figures["budget_nrz_eye_mv"] = channel.peak_distortion_eye(nrz_levels, response.samples)
    figures["budget_pam4_eye_mv"] = channel.peak_distortion_eye(pam_levels, response.samples)
    figures["pulse_cursor"] = response.cursor
    figures["pulse_isi"] = response.isi

    # real-number model
    figures.update(model.model_figures(env, table, response))

    figures["bench_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    blocks()
