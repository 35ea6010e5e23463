* {{ cell }}: cascode current mirror, rendered by belcell from cascode_mirror.spice.j2
.subckt {{ cell }} {{ ports | join(' ') }}
{% for finger in fingers %}
X{{ finger.name }} {{ finger.drain }} {{ finger.gate }} {{ finger.source }} {{ body }} {{ model }} w={{ width }} l={{ length }}
{% endfor %}
.ends {{ cell }}
